* eldrail shutdown by en from 1.8 V logic, and the restart
.include ../spice/eldrail.spice
.param vdd=3.6

vsup vsup 0 {vdd}
rsup vsup vin 0.5
vref0 vref_src 0 1.2
rref vref_src vref 10k

* 1.8 V logic through 1 kohm with 1 us edges, low from 2 to 53 us
ven en_src 0 pwl(0 1.8 2u 1.8 3u 0 52u 0 53u 1.8)
ren en_src en 1k

xdut vin vout vref en pgood 0 eldrail
* 20 mA at 1.8 V
rload vout 0 90

.control
set num_threads=1
save v(vout) v(pgood) i(vsup) v(en_src)
tran 20n 75u 0 20n

* en edges, where the source crosses 0.9 V
meas tran en_fall when v(en_src)=0.9 fall=1
meas tran en_rise when v(en_src)=0.9 rise=1

* input current with en low, 20 to 30 us after it falls, and 40 to 49 us after
let window_from = en_fall + 20u
let window_to = en_fall + 30u
meas tran shutdown_a avg i(vsup) from=$&window_from to=$&window_to
let shutdown_ua = -shutdown_a*1e6
echo "shutdown_ua = $&shutdown_ua"
let window_from = en_fall + 40u
let window_to = en_fall + 49u
meas tran shutdown_late_a avg i(vsup) from=$&window_from to=$&window_to
let shutdown_late_ua = -shutdown_late_a*1e6
echo "shutdown_late_ua = $&shutdown_late_ua"

* power-good low within 1 us of en falling and while en stays low
meas tran pg_fall_t when v(pgood)=0.9 fall=1
let pg_fall_us = (pg_fall_t - en_fall)*1e6
echo "pg_fall_us = $&pg_fall_us"
let window_from = en_fall + 1u
meas tran pg_off_max max v(pgood) from=$&window_from to=$&en_rise
let pg_low_while_off = pg_off_max lt 0.9
echo "pg_low_while_off = $&pg_low_while_off"
meas tran vout_off_max max v(vout) from=$&window_from to=$&en_rise

* restart
meas tran vout_final find v(vout) at=75u
meas tran vout_peak max v(vout) from=$&en_rise to=75u
let restart_overshoot_mv = (vout_peak - vout_final)*1000
echo "restart_overshoot_mv = $&restart_overshoot_mv"
let settle_sig = v(vout)
let settle_final = vout_final
let settle_band = 0.01*vout_final
let settle_from = en_rise
let settle_to = 75u
.include measure/settle.inc
let restart_settle_us = settle_us
echo "restart_settle_us = $&restart_settle_us"
let rises_sig = v(pgood)
let rises_level = 0.9
let rises_from = en_fall
let rises_to = 75u
.include measure/rises_between.inc
let restart_pg_rises = rises_count
echo "restart_pg_rises = $&restart_pg_rises"
.endc
.end
