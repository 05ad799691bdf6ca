* loop gain by Tian's method
* run 1 (voltage injection) left tv1 and ti1 in the plot named by tianplot, run 2 (current injection) tv2 and ti2 here
let tv1 = {$tianplot}.tv1
let ti1 = {$tianplot}.ti1
let tloop = -1/(1-1/(2*(ti1*tv2-tv1*ti2)+tv1+ti2))
.include margins.inc
