* eldrail_core block testbench: dc gain from fb to the gate
.include ../spice/eldrail_core.spice
.include ../spice/eldrail_ea.spice
.include ../spice/eldrail_fvf.spice

.param vref_v=1.2 gate_v={vdd - 1.1}

vsupply vin 0 {vdd}
vreference vref 0 {vref_v}
vout vout 0 1.8
iea 0 ib_ea 2u
ifvf 0 ib_fvf 1u
* enabled, on at the input and off at vss
xcore vin 0 vref fb vout gate ib_ea ib_fvf vin 0 0 eldrail_core
* gate capacitance of the pass device
cgate gate 0 5p

* operating point servo
* it crosses over near 1 mHz, so the ac run from 1 Hz up sees the open loop
bservo servo_error 0 v = {gate_v} - v(gate)
rservo servo_error servo_hold 1g
cservo servo_hold 0 1
bdrive drive 0 v = {vref_v} + 1000*v(servo_hold)
vstim drive fb dc 0 ac 1

.control
set num_threads=1
save gate fb

ac dec 10 1 10k
let gain = mag(v(gate)/v(fb))
meas ac gain_1hz find gain at=1
let value = 20*log10(gain_1hz)
set gain_db = $&value
echo "core_gain_db = $gain_db"
.endc
.end
