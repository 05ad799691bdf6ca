* eldrail restart gap_us after a power-down
.include ../spice/eldrail.spice
.param vdd=3.3
* time that the input rests at 0 V before it ramps up again
.param gap_us=10
.csparam gap_us={gap_us}

* up in 10 us, hold, down in 10 us, gap_us at zero, up again in 10 us
vsup vsup 0 pwl(0 0 10u {vdd} 50u {vdd} 60u 0 {60u + gap_us*1u} 0 {70u + gap_us*1u} {vdd})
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
* its truncation-error step between 16 and 20 ns on each ramp (up to 12 us, and from the fall to
* 2 us after the restart ramp), with breakpoints only at the windows' edges, and the 1 us maximum
* acts elsewhere
vpace_window pace_window 0 pwl(0 1 12u 1 12.1u 0 49.9u 0 50u 1 {72u + gap_us*1u} 1 {72.1u + gap_us*1u} 0)
bpace1 pace1 0 v = v(pace_window)*sin(2*pi*7.2meg*time)
bpace2 pace2 0 v = v(pace_window)*sin(2*pi*7.2meg*time + 2*pi/3)
bpace3 pace3 0 v = v(pace_window)*sin(2*pi*7.2meg*time + 4*pi/3)
cpace1 pace1 0 1p
cpace2 pace2 0 1p
cpace3 pace3 0 1p

.control
set num_threads=1
save v(vout) v(pgood) v(xdut.xloop.gate) v(xdut.xloop.xcore.x) v(xdut.xloop.xcore.casc)
* the restart ramp starts at t_restart and the run ends 60 us later
let t_restart = (60 + gap_us)*1e-6
let t_final = t_restart + 59e-6
let t_stop = t_restart + 60e-6
* steps of at most 20 ns on each ramp, from the pacer
tran 20n $&t_stop 0 1u

* charge left on the core at the restart
meas tran x_at_restart find v(xdut.xloop.xcore.x) at=$&t_restart
meas tran gate_at_restart find v(xdut.xloop.gate) at=$&t_restart

* second rise
meas tran vout_final find v(vout) at=$&t_final
meas tran vout_peak max v(vout) from=$&t_restart to=$&t_final
let restart_overshoot_mv = (vout_peak - vout_final)*1000
echo "restart_overshoot_mv = $&restart_overshoot_mv"
let settle_sig = v(vout)
let settle_final = vout_final
let settle_band = 0.018
let settle_from = t_restart
let settle_to = t_final
.include measure/settle.inc
echo "restart_settle_us = $&settle_us"
meas tran restart_rise_v find v(vout) when v(pgood)=0.9 rise=1 from=$&t_restart
meas tran casc_restart_peak_v max v(xdut.xloop.xcore.casc) from=$&t_restart to=$&t_final

* power-good over the whole run, and on the restart ramp alone
let rises_sig = v(pgood)
let rises_level = 0.9
.include measure/rises.inc
echo "pg_rises = $&rises_count"
let rises_from = t_restart
let rises_to = t_stop
.include measure/rises_between.inc
echo "restart_pg_rises = $&rises_count"
.endc
.end
