* loop gain from a node's impedance with the loop free and held (Blackman's formula)
* run 1 (loop free) left zfree in the plot named by servoplot, run 2 (loop held) zheld here
let zfree = {$servoplot}.zfree
let tloop = zheld/zfree - 1
.include margins.inc
