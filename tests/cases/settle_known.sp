* settling of a known ramp back into the band
.param dir=1
vsig sig 0 pwl(0 1 1u 1 1.001u {1+0.1*dir} 3u 1 10u 1)
rsig sig 0 1k
.control
set num_threads=1
tran 10n 10u
let settle_sig = v(sig)
let settle_final = 1
let settle_band = 0.018
let settle_from = 1u
let settle_to = 10u
.include ../../benches/measure/settle.inc
echo "settle_us = $&settle_us"
.endc
.end
