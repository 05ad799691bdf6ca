* eldrail load steps 50 us after power-up, before the x servo has had long to settle
.include ../spice/eldrail.spice
.param vdd=3.3

vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vin 0.5
vref0 vref_src 0 1.2
rref vref_src vref 10k

* en tied to the supply, as an always-on user wires it
ren vsup en 1k
xdut vin vout vref en pgood 0 eldrail
* 0.1 mA from the resistor, then 19.9 mA more from 60 to 80 us
rload vout 0 18k
istep vout 0 pwl(0 0 60u 0 61u 19.9m 80u 19.9m 81u 0)

* step pacer on bench nodes
* ngspice has one maximum step for a whole transient. Three phases of a 14.4 MHz sine on 1 pF keep
* its truncation-error step between 8 and 10 ns for 2 us from the start of each load edge, with
* breakpoints only at the windows' edges, and the 1 us maximum acts elsewhere
vpace_window pace_window 0 pwl(0 0 59.9u 0 60u 1 62u 1 62.1u 0 79.9u 0 80u 1 82u 1 82.1u 0)
bpace1 pace1 0 v = v(pace_window)*sin(2*pi*14.4meg*time)
bpace2 pace2 0 v = v(pace_window)*sin(2*pi*14.4meg*time + 2*pi/3)
bpace3 pace3 0 v = v(pace_window)*sin(2*pi*14.4meg*time + 4*pi/3)
cpace1 pace1 0 1p
cpace2 pace2 0 1p
cpace3 pace3 0 1p

.control
set num_threads=1
save v(vout) v(xdut.xloop.xcore.x)
* steps of at most 10 ns on the load edges, from the pacer
tran 20n 100u 0 1u
meas tran before_up find v(vout) at=60u
meas tran low_up min v(vout) from=60u to=80u
meas tran high_up max v(vout) from=60u to=80u
meas tran before_down find v(vout) at=80u
meas tran low_down min v(vout) from=80u to=100u
meas tran high_down max v(vout) from=80u to=100u
let up_step_mv = max(before_up - low_up, high_up - before_up)*1000
let down_step_mv = max(high_down - before_down, before_down - low_down)*1000
echo "up_step_mv = $&up_step_mv"
echo "down_step_mv = $&down_step_mv"
meas tran x_at_step find v(xdut.xloop.xcore.x) at=60u
.endc
.end
