* overshoot of a series rlc step response with a known damping
* zeta = r/2*sqrt(c/l) = 0.5 gives exp(-pi*zeta/sqrt(1 - zeta^2)) = 16.3%
.param dir=1 r=31.62
vsig in 0 pwl(0 1 1u 1 1.001u {1+0.1*dir})
rsig in mid {r}
lsig mid sig 1u
csig sig 0 1n
.control
set num_threads=1
tran 1n 5u 0 1n
let step_sig = v(sig)
meas tran step_before find v(sig) at=1u
meas tran step_final find v(sig) at=5u
let step_from = 1u
let step_to = 5u
.include ../../benches/measure/overshoot.inc
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
