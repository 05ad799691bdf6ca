* eldrail restart 10 us after a power-down
.include ../spice/eldrail.spice
.param vdd=3.3

* up in 10 us, hold, down in 10 us, 10 us at zero, up again
vsup vsup 0 pwl(0 0 10u {vdd} 50u {vdd} 60u 0 70u 0 80u {vdd})
rsup vsup vin 0.5
vref0 vref_src 0 1.2
rref vref_src vref 10k

* en tied to the supply, as an always-on user wires it
ren vsup en 1k
xdut vin vout vref en pgood 0 eldrail
* 20 mA at 1.8 V
rload vout 0 90

.control
set num_threads=1
save v(vout) v(pgood) v(xdut.xloop.gate) v(xdut.xloop.xcore.x) v(xdut.xloop.xcore.casc)
tran 20n 130u 0 20n

* charge left on the core at the restart
meas tran x_at_restart find v(xdut.xloop.xcore.x) at=70u
meas tran gate_at_restart find v(xdut.xloop.gate) at=70u

* second rise
meas tran vout_final find v(vout) at=129u
meas tran vout_peak max v(vout) from=70u to=129u
let restart_overshoot_mv = (vout_peak - vout_final)*1000
echo "restart_overshoot_mv = $&restart_overshoot_mv"
let settle_sig = v(vout)
let settle_final = vout_final
let settle_band = 0.018
let settle_from = 70u
let settle_to = 129u
.include measure/settle.inc
echo "restart_settle_us = $&settle_us"
meas tran restart_rise_v find v(vout) when v(pgood)=0.9 rise=2
meas tran casc_restart_peak_v max v(xdut.xloop.xcore.casc) from=70u to=129u

* power-good over the whole run
let rises_sig = v(pgood)
let rises_level = 0.9
.include measure/rises.inc
echo "pg_rises = $&rises_count"
.endc
.end
