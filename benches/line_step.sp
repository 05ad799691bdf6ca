* eldrail input step from vin_low to 3.6 V and back, 1 us edges, at 20 mA
.include ../spice/eldrail.spice
.param vdd=3.6
.param vin_low=2.4

* the input sits at its low level from the operating point
vsup vsup 0 pwl(0 {vin_low} 1u {vin_low} 2u {vdd} 6u {vdd} 7u {vin_low})
rsup vsup vin 0.5
vref0 vref_src 0 1.2
rref vref_src vref 10k

ren vsup en 1k
xdut vin vout vref en pgood 0 eldrail
* 20 mA at 1.8 V
rload vout 0 90

.control
set num_threads=1
save v(vout) v(pgood)
tran 10n 11u 0 10n

* rising input at 1 us
meas tran before_up find v(vout) at=1u
meas tran high_up max v(vout) from=1u to=6u
meas tran low_up min v(vout) from=1u to=6u
let line_up_rise_mv = (high_up - before_up)*1000
let line_up_dip_mv = (before_up - low_up)*1000
echo "line_up_rise_mv = $&line_up_rise_mv"
echo "line_up_dip_mv = $&line_up_dip_mv"

* falling input at 6 us
meas tran before_down find v(vout) at=6u
meas tran high_down max v(vout) from=6u to=11u
meas tran low_down min v(vout) from=6u to=11u
let line_down_rise_mv = (high_down - before_down)*1000
let line_down_dip_mv = (before_down - low_down)*1000
echo "line_down_rise_mv = $&line_down_rise_mv"
echo "line_down_dip_mv = $&line_down_dip_mv"

meas tran pg_line_min_v min v(pgood) from=0 to=11u
.endc
.end
