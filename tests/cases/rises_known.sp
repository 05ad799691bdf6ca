* upward crossings of a known pulse train
.param pulses=2
vsig sig 0 pulse(0 1.8 1u 10n 10n 2u 5u {pulses})
rsig sig 0 1k
.control
set num_threads=1
tran 10n 20u
let rises_sig = v(sig)
let rises_level = 0.9
.include ../../benches/measure/rises.inc
echo "rises_count = $&rises_count"
.endc
.end
