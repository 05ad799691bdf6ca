* eldrail load margin at 2.1 V input
.include ../spice/eldrail.spice
.param vdd=3.3

.param ramp_start=20u ramp_time=2.4m
.csparam ramp_start={ramp_start}
.csparam ramp_time={ramp_time}

vsup vsup 0 {vdd}
rsup vsup vin 0.5
vref0 vref_src 0 1.2
rref vref_src vref 10k

* en tied to the supply, as an always-on user wires it
ren vsup en 1k
xdut vin vout vref en pgood 0 eldrail
iload vout 0 dc 20m

* 24 mA more in 2.4 ms, eight times the x servo's hold
* A dc sweep in signoff's hspice mode solves each point cold, and past the limit's fold those
* points fell back to a transient operating point. The ramp continues from the 20 mA operating
* point instead. A ramp four times slower read the same load to 0.1 uA (slow)
iramp vout 0 dc 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp_time} 24m)

.control
set num_threads=1
option noinit
save v(vout)
alter vsup dc = 2.1
let stop = ramp_start + ramp_time
let step = ramp_time/1000
tran $&step $&stop 0 $&step

* the load at which the output falls 1% below its value at 20 mA, where the gate clamp (or the
* pass device's dropout) takes over; read from the output alone, so that it reads the same on
* the extracted core
meas tran vout_20ma find v(vout) at=$&ramp_start
let vout_edge = vout_20ma*0.99
meas tran edge_time when v(vout)=$&vout_edge fall=1
let iout_limit_ma = 20 + (edge_time - ramp_start)/ramp_time*24
echo "iout_limit_ma = $&iout_limit_ma"
let time_30ma = ramp_start + ramp_time*10/24
meas tran vout_30ma_2v1 find v(vout) at=$&time_30ma
.endc
.end
