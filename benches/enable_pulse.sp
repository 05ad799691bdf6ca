* eldrail en low for 5 us at 20 mA, then high again
.include ../spice/eldrail.spice
.param vdd=3.3

vsup vsup 0 {vdd}
rsup vsup vin 0.5
vref0 vref_src 0 1.2
rref vref_src vref 10k

* 1.8 V logic through 1 kohm with 1 us edges, low for 5 us between its 0.9 V crossings
ven en_src 0 pwl(0 1.8 2u 1.8 3u 0 7.5u 0 8.5u 1.8)
ren en_src en 1k

xdut vin vout vref en pgood 0 eldrail
* 20 mA at 1.8 V
rload vout 0 90

.control
set num_threads=1
save v(vout) v(pgood) v(en_src)
tran 20n 30u 0 20n

meas tran en_rise when v(en_src)=0.9 rise=1
meas tran vout_final find v(vout) at=30u
meas tran vout_peak max v(vout) from=$&en_rise to=30u
let pulse_overshoot_mv = (vout_peak - vout_final)*1000
echo "pulse_overshoot_mv = $&pulse_overshoot_mv"
let settle_sig = v(vout)
let settle_final = vout_final
let settle_band = 0.01*vout_final
let settle_from = en_rise
let settle_to = 30u
.include measure/settle.inc
let pulse_settle_us = settle_us
echo "pulse_settle_us = $&pulse_settle_us"

* power-good falls and rises over the whole run, falls counted as rises of its negative
let rises_sig = v(pgood)
let rises_level = 0.9
.include measure/rises.inc
let pulse_pg_rises = rises_count
echo "pulse_pg_rises = $&pulse_pg_rises"
let rises_sig = -v(pgood)
let rises_level = -0.9
.include measure/rises.inc
let pulse_pg_falls = rises_count
echo "pulse_pg_falls = $&pulse_pg_falls"
.endc
.end
