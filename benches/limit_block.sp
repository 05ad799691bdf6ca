* eldrail_limit block testbench: the reference buffer's step response at rt
.include ../spice/eldrail_limit.spice
.param vdd=3.6

vsup vsup 0 {vdd}
rsup vsup vin 0.5

* 10 mV step of the reference with a 10 ns edge, through its 10 kohm
vref0 vref_src 0 pwl(0 1.2 2u 1.2 2.01u 1.21)
rref vref_src vref 10k

* buffer tail, a unit of the bias block's sink fed with 1 uA
itail vin tail_gate 1u
xtail_diode tail_gate tail_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail_sink tail tail_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output held at 1.8 V
vout vout 0 1.8

* sense finger at 1/100 of a 20 mA load: a copy of the pass device's finger, its gate on a diode
* finger with 200 uA. pull goes into that gate as it goes into the pass gate
igate gate 0 200u
xgate_diode gate gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=1 ad=4.35 as=4.35 pd=30.29 ps=30.29
xsense_finger sense gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=1 ad=4.35 as=4.35 pd=30.29 ps=30.29
cgate gate 0 0.2p

xdut vin 0 vref vout sense gate tail vin 0 eldrail_limit

.control
set num_threads=1
save v(xdut.rt)
tran 5n 12u 0 5n

* overshoot of the reference's own voltage
let step_sig = v(xdut.rt)
meas tran step_before find v(xdut.rt) at=2u
meas tran step_final find v(xdut.rt) at=11.9u
let step_from = 2u
let step_to = 11.9u
.include measure/overshoot.inc
let rt_overshoot_pct = overshoot_pct
echo "rt_overshoot_pct = $&rt_overshoot_pct"
let rt_v = step_before
echo "rt_v = $&rt_v"
.endc
.end
