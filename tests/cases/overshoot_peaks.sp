* overshoot of a step with two peaks past its final value, 1 us and 2.5 us after the step
.param dir=1 first=0.3 second=0.1
vsig sig 0 pwl(0 1 1u 1 1.01u {1+0.1*dir} 2u {1+0.1*dir*(1+first)} 2.5u {1+0.1*dir} 3.5u {1+0.1*dir*(1+second)} 4u {1+0.1*dir} 6u {1+0.1*dir})
rsig sig 0 1k
.control
set num_threads=1
tran 10n 6u
let step_sig = v(sig)
let step_before = 1
meas tran step_final find v(sig) at=5.9u
let step_from = 1u
let step_to = 5.9u
.include ../../benches/measure/overshoot.inc
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
