* eldrail output noise at 10 mA
.include ../spice/eldrail.spice
.param vdd=3.3

vsup vsup 0 dc {vdd} ac 1
rsup vsup vin 0.5
* the reference and its source resistor are noiseless here
vref0 vref_src 0 1.2
rref vref_src vref 10k noisy=0

* en tied to the supply, as an always-on user wires it
ren vsup en 1k
xdut vin vout vref en pgood 0 eldrail
iload vout 0 dc 10m

.control
set num_threads=1
noise v(vout) vsup dec 20 10 100k
setplot noise2
let vout_uvrms = onoise_total*1e6
echo "vout_uvrms = $&vout_uvrms"
.endc
.end
