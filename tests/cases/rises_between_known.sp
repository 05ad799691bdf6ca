* upward crossings of a known pulse train inside a window
vsig sig 0 pulse(0 1.8 1u 10n 10n 2u 5u 4)
rsig sig 0 1k
.control
set num_threads=1
tran 10n 20u
let rises_sig = v(sig)
let rises_level = 0.9
let rises_from = 4u
let rises_to = 20u
.include ../../benches/measure/rises_between.inc
echo "rises_count = $&rises_count"
.endc
.end
