* eldrail supply rejection at 10 mA
.include ../spice/eldrail.spice
.param vdd=2.4

vsup vsup 0 dc {vdd} ac 1
rsup vsup vin 0.5
vref0 vref_src 0 1.2
rref vref_src vref 10k

* en tied to the supply, as an always-on user wires it
ren vsup en 1k
xdut vin vout vref en pgood 0 eldrail
iload vout 0 dc 10m

.control
set num_threads=1
save v(vout) v(vin)
ac dec 20 1 10meg
let rejection = -db(v(vout)/v(vin))
meas ac dc_db find rejection at=1
meas ac f100k_db find rejection at=100k
meas ac worst_db min rejection from=1 to=10meg
.endc
.end
