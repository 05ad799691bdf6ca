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

* step pacer on bench nodes
* ngspice has one maximum step for a whole transient. Three phases of a 7.2 MHz sine on 1 pF keep
* its truncation-error step between 16 and 20 ns on each ramp (up to 12 us, 50 to 60 us and
* 70 to 82 us), with breakpoints only at the windows' edges, and the 1 us maximum acts elsewhere
vpace_window pace_window 0 pwl(0 1 12u 1 12.1u 0 49.9u 0 50u 1 60u 1 60.1u 0 69.9u 0 70u 1 82u 1 82.1u 0)
bpace1 pace1 0 v = v(pace_window)*sin(2*pi*7.2meg*time)
bpace2 pace2 0 v = v(pace_window)*sin(2*pi*7.2meg*time + 2*pi/3)
bpace3 pace3 0 v = v(pace_window)*sin(2*pi*7.2meg*time + 4*pi/3)
cpace1 pace1 0 1p
cpace2 pace2 0 1p
cpace3 pace3 0 1p

.control
set num_threads=1
save v(vout) v(pgood) v(xdut.xloop.gate) v(xdut.xloop.xcore.x) v(xdut.xloop.xcore.casc)
* steps of at most 20 ns on each ramp, from the pacer
tran 20n 130u 0 1u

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
