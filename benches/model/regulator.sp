* eldrail model bench, the whole regulator at its operating points, supply rejection, noise and the load edge
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/eldrail.spice

vsup vsup 0 dc {vdd} ac 1
rsup vsup vin 0.5
vref0 vref_src 0 1.2
rref vref_src vref 10k noisy=0

* en tied to the supply, as an always-on user wires it
ren vsup en 1k
xdut vin vout vref en pgood 0 eldrail
iload vout 0 dc 100u pwl(0 100u 0.5u 100u 1.5u 20m 2u 20m)

.control
set num_threads=1
set wr_singlescale

* output noise at 10 mA, first, so that its plots are noise1 and noise2
alter iload dc=10m
noise v(vout) vsup dec 20 10 100k
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
let noise_uvrms = onoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"

* operating points
alter iload dc=100u
op
let light_vout = v(vout)
echo "light_vout = $&light_vout"
let light_fb = v(xdut.xloop.fb)
echo "light_fb = $&light_fb"
let light_gate = v(xdut.xloop.gate)
echo "light_gate = $&light_gate"
let light_x = v(xdut.xloop.xcore.x)
echo "light_x = $&light_x"
alter iload dc=20m
op
let heavy_vout = v(vout)
echo "heavy_vout = $&heavy_vout"
let heavy_gate = v(xdut.xloop.gate)
echo "heavy_gate = $&heavy_gate"
alter vsup dc=2.1
op
let dropout_vout = v(vout)
echo "dropout_vout = $&dropout_vout"
let dropout_gate = v(xdut.xloop.gate)
echo "dropout_gate = $&dropout_gate"

* supply rejection at 2.4 V and 10 mA
alter vsup dc=2.4
alter iload dc=10m
ac dec 20 1 10meg
let rejection = -db(v(vout)/v(vin))
meas ac psrr_dc_db find rejection at=1
meas ac psrr_100k_db find rejection at=100k
wrdata psrr.txt rejection

* load edge from 0.1 to 20 mA
alter vsup dc=@VDD@
alter iload dc=100u
tran 1n 2u 0 1n
meas tran before find v(vout) at=0.5u
meas tran lowest min v(vout) from=0.5u to=2u
let undershoot_mv = (before - lowest)*1000
echo "undershoot_mv = $&undershoot_mv"
wrdata step.txt v(vout)
.endc
.end
