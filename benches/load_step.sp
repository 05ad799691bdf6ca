* eldrail load step 0.1 to 20 mA and back, 1 us edges
.include ../spice/eldrail.spice
.param vdd=3.3

vsup vsup 0 {vdd}
rsup vsup vin 0.5
vref0 vref_src 0 1.2
rref vref_src vref 10k

* en tied to the supply, as an always-on user wires it
ren vsup en 1k
xdut vin vout vref en pgood 0 eldrail
iload vout 0 pwl(0 100u 10u 100u 11u 20m 30u 20m 31u 100u 50u 100u)

* step pacer on bench nodes
* ngspice has one maximum step for a whole transient. Three phases of a 28.8 MHz sine on 1 pF keep
* its truncation-error step between 4 and 5 ns for 2.5 us from the start of each load edge, with
* breakpoints only at the windows' edges, and the 1 us maximum acts elsewhere
vpace_window pace_window 0 pwl(0 0 9.9u 0 10u 1 12.5u 1 12.6u 0 29.9u 0 30u 1 32.5u 1 32.6u 0)
bpace1 pace1 0 v = v(pace_window)*sin(2*pi*28.8meg*time)
bpace2 pace2 0 v = v(pace_window)*sin(2*pi*28.8meg*time + 2*pi/3)
bpace3 pace3 0 v = v(pace_window)*sin(2*pi*28.8meg*time + 4*pi/3)
cpace1 pace1 0 1p
cpace2 pace2 0 1p
cpace3 pace3 0 1p

.control
set num_threads=1
save v(vout) v(xdut.xloop.gate) v(xdut.xloop.xcore.x)
* steps of at most 5 ns on the load edges, from the pacer
tran 5n 50u 0 1u

* rising load at 10 us
meas tran before_up find v(vout) at=10u
meas tran final_up find v(vout) at=29.9u
meas tran low_up min v(vout) from=10u to=30u
meas tran high_up max v(vout) from=10u to=30u
let undershoot_mv = (before_up - low_up)*1000
let rebound_up_mv = (high_up - before_up)*1000
echo "undershoot_mv = $&undershoot_mv"
echo "rebound_up_mv = $&rebound_up_mv"
let settle_sig = v(vout)
let settle_final = final_up
let settle_band = 0.018
let settle_from = 10u
let settle_to = 29.9u
.include measure/settle.inc
let settle_up_us = settle_us
echo "settle_up_us = $&settle_up_us"

* falling load at 30 us
meas tran before_down find v(vout) at=30u
meas tran final_down find v(vout) at=49.9u
meas tran high_down max v(vout) from=30u to=50u
meas tran low_down min v(vout) from=30u to=50u
let overshoot_mv = (high_down - before_down)*1000
let rebound_down_mv = (before_down - low_down)*1000
echo "overshoot_mv = $&overshoot_mv"
echo "rebound_down_mv = $&rebound_down_mv"
let settle_final = final_down
let settle_from = 30u
let settle_to = 49.9u
.include measure/settle.inc
let settle_down_us = settle_us
echo "settle_down_us = $&settle_down_us"

* travel of x and of the gate over both edges
meas tran x_max max v(xdut.xloop.xcore.x) from=10u to=50u
meas tran x_min min v(xdut.xloop.xcore.x) from=10u to=50u
meas tran gate_max max v(xdut.xloop.gate) from=10u to=50u
meas tran gate_min min v(xdut.xloop.gate) from=10u to=50u
let x_travel_mv = (x_max - x_min)*1000
let gate_travel_mv = (gate_max - gate_min)*1000
echo "x_travel_mv = $&x_travel_mv"
echo "gate_travel_mv = $&gate_travel_mv"
.endc
.end
