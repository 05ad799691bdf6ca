* eldrail output short, its release, and a step into a 20 ohm overload
.include ../spice/eldrail.spice
.param vdd=3.6

vsup vsup 0 {vdd}
rsup vsup vin 0.5
vref0 vref_src 0 1.2
rref vref_src vref 10k

* the limit's sense line runs through a tian probe, so the limit's own loop can be broken at ac
* en tied to the supply, as an always-on user wires it
ren vsup en 1k
xdut vin vout vout sense limit_sense vref en pgood 0 eldrail_open
vprobe sense limit_sense dc 0 ac 0
iprobe 0 sense dc 0 ac 0

* 20 mA at 1.8 V
rload vout 0 90

* short, 1 ohm
* its conductance moves by six decades in 1 us each way, as an analog switch driven with a 1 us edge
vshort short_log 0 pwl(0 -6 10u -6 11u 0 31u 0 32u -6)
bshort vout 0 i = v(vout)*pow(10, v(short_log))

* 20 ohm overload, 1 us edges
voverload overload 0 pwl(0 0 60u 0 61u 1 81u 1 82u 0)
boverload vout 0 i = v(vout)*v(overload)*(1/20 - 1/90)

* fixed loads for the loop breaks
rshort_ac vout 0 1e12

.control
set num_threads=1
save v(vout) v(pgood) i(vsup) v(xdut.gate)
tran 5n 100u 0 10n

* current from the input during the short
meas tran short_supply avg i(vsup) from=26u to=31u
let short_current_ma = -short_supply*1000
echo "short_current_ma = $&short_current_ma"
meas tran short_vout avg v(vout) from=26u to=31u

* release
meas tran vout_final find v(vout) at=59u
meas tran release_peak_v max v(vout) from=31u to=59u
let settle_sig = v(vout)
let settle_final = vout_final
let settle_band = 0.01*vout_final
let settle_from = 31u
let settle_to = 59u
.include measure/settle.inc
let release_settle_us = settle_us
echo "release_settle_us = $&release_settle_us"

* power-good low late in the short, and its rises from then until the overload
meas tran pg_short_max max v(pgood) from=20u to=31u
let pg_low_in_short = pg_short_max lt 0.9
echo "pg_low_in_short = $&pg_low_in_short"
let rises_sig = v(pgood)
let rises_level = 0.9
let rises_from = 20u
let rises_to = 59u
.include measure/rises_between.inc
let pg_rises_after_short = rises_count
echo "pg_rises_after_short = $&pg_rises_after_short"

* overload
meas tran overload_supply avg i(vsup) from=76u to=81u
let overload_current_ma = -overload_supply*1000
echo "overload_current_ma = $&overload_current_ma"
meas tran overload_vout avg v(vout) from=76u to=81u
meas tran overload_gate_max max v(xdut.gate) from=61u to=81u
meas tran overload_gate_min min v(xdut.gate) from=70u to=81u
meas tran overload_final find v(vout) at=100u
meas tran overload_release_peak_v max v(vout) from=81u to=100u
let settle_sig = v(vout)
let settle_final = overload_vout
let settle_band = 0.01*overload_vout
let settle_from = 60u
let settle_to = 81u
.include measure/settle.inc
let overload_settle_us = settle_us
echo "overload_settle_us = $&overload_settle_us"

* limit loop at the short and at the overload, broken in the sense line
delete all
alter rshort_ac = 1
set margin_cross = last
alter vprobe ac = 1
ac dec 40 1k 10g
let tv1 = v(sense)
let ti1 = i(vprobe)
set tianplot = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1k 10g
let tv2 = v(sense)
let ti2 = i(vprobe)
.include measure/tian.inc
let wrap_deg = loop_pm_deg
.include measure/wrap.inc
let limit_pm_short_deg = wrapped_deg
let limit_fc_short_hz = loop_fc_hz
echo "limit_pm_short_deg = $&limit_pm_short_deg"
echo "limit_fc_short_hz = $&limit_fc_short_hz"

* 25.7 ohm beside the 90 ohm load makes the 20 ohm overload
alter rshort_ac = 25.7
alter iprobe ac = 0
alter vprobe ac = 1
ac dec 40 1k 10g
let tv1 = v(sense)
let ti1 = i(vprobe)
set tianplot = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1k 10g
let tv2 = v(sense)
let ti2 = i(vprobe)
.include measure/tian.inc
let wrap_deg = loop_pm_deg
.include measure/wrap.inc
let limit_pm_overload_deg = wrapped_deg
let limit_fc_overload_hz = loop_fc_hz
echo "limit_pm_overload_deg = $&limit_pm_overload_deg"
echo "limit_fc_overload_hz = $&limit_fc_overload_hz"
.endc
.end
