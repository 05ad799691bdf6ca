* eldrail whole-circuit power-up to the corner's supply
.include ../spice/eldrail.spice
.param vdd=3.3

* supply and reference
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vin 0.5
vref0 vref_src 0 1.2
rref vref_src vref 10k

* en tied to the supply, as an always-on user wires it
ren vsup en 1k
xdut vin vout vref en pgood 0 eldrail
* 10 mA at 1.8 V
rload vout 0 180

.control
set num_threads=1
save v(vout) v(pgood)
* the output is read once it has settled, so steps of up to 100 ns read the same as 20 ns
tran 20n 110u 0 100n
meas tran vout_v find v(vout) at=110u
meas tran pgood_v find v(pgood) at=110u
.endc
.end
