* eldrail output over input and load
.include ../spice/eldrail.spice
.param vdd=3.3

vsup vsup 0 {vdd}
rsup vsup vin 0.5
vref0 vref_src 0 1.2
rref vref_src vref 10k

xdut vin vout vref pgood 0 eldrail
iload vout 0 dc 100u

* every point of the sweeps converges from the last one within 400 steps; at the default 50 most
* of them fell back to gmin stepping, five times slower
.option itl1=400 itl2=400

.control
set num_threads=1
save v(vout) v(xdut.xloop.gate)
* input inner, load outer: 0.1, 10.05 and 20 mA
dc vsup 2.1 3.6 0.1 iload 100u 20m 9.95m
let vo = v(vout)
let vout_min_v = vecmin(vo)
let vout_max_v = vecmax(vo)
echo "vout_min_v = $&vout_min_v"
echo "vout_max_v = $&vout_max_v"
let light = vo[0,15]
let heavy = vo[32,47]
let drop = light - heavy
let load_reg_uv_per_ma = vecmax(drop)*1e6/19.9
echo "load_reg_uv_per_ma = $&load_reg_uv_per_ma"
let line_light = vo[15] - vo[0]
let line_heavy = vo[47] - vo[32]
let line_reg_mv = max(abs(line_light), abs(line_heavy))*1000
echo "line_reg_mv = $&line_reg_mv"
let vout_3v3_10ma = vo[28]
echo "vout_3v3_10ma = $&vout_3v3_10ma"
let gate = v(xdut.xloop.gate)
let gate_20ma_2v1 = gate[32]
echo "gate_20ma_2v1 = $&gate_20ma_2v1"

* load margin at 2.1 V: the load at which the output falls 1% below its value at 20 mA, where
* the gate clamp (or the pass device's dropout) takes over. Figures from the output alone, so
* that they read the same on the extracted core
alter vsup dc = 2.1
dc iload 20m 60m 0.5m
let vo_load = v(vout)
let vout_edge = vo_load[0]*0.99
meas dc iout_edge when v(vout)=$&vout_edge fall=1
let iout_limit_ma = iout_edge*1000
echo "iout_limit_ma = $&iout_limit_ma"
let vout_30ma_2v1 = vo_load[20]
echo "vout_30ma_2v1 = $&vout_30ma_2v1"
.endc
.end
