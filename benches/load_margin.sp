* eldrail load margin at 2.1 V input
.include ../spice/eldrail.spice
.param vdd=3.3

vsup vsup 0 {vdd}
rsup vsup vin 0.5
vref0 vref_src 0 1.2
rref vref_src vref 10k

* en tied to the supply, as an always-on user wires it
ren vsup en 1k
xdut vin vout vref en pgood 0 eldrail
iload vout 0 dc 20m

.control
set num_threads=1
save v(vout)
* the load at which the output falls 1% below its value at 20 mA, where the gate clamp (or the
* pass device's dropout) takes over; read from the output alone, so that it reads the same on
* the extracted core. 1 mA steps: signoff's hspice mode solves each point of a dc sweep from
* scratch
alter vsup dc = 2.1
dc iload 20m 44m 1m
let vo_load = v(vout)
let vout_edge = vo_load[0]*0.99
meas dc iout_edge when v(vout)=$&vout_edge fall=1
let iout_limit_ma = iout_edge*1000
echo "iout_limit_ma = $&iout_limit_ma"
let vout_30ma_2v1 = vo_load[10]
echo "vout_30ma_2v1 = $&vout_30ma_2v1"
.endc
.end
