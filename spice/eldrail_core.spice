.subckt eldrail_core vin vss vref fb vout gate ib_ea ib_fvf on off clear
xea vin vss fb vref gate casc ib_ea on off clear eldrail_ea
xfvf vout vss x ib_fvf eldrail_fvf

* coupling capacitor c1
* bottom plate on the gate keeps x light. 0.7 pF puts its corner with x's 30 kohm above the 4 MHz
* crossover at 0.1 mA. Beyond that corner c1 passes m5's current into the gate as a plain
* transconductance, which costs phase margin, and every pF from the gate to a quiet node costs
* supply rejection at 100 kHz
xc1 x gate sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5

* cascode miller capacitor
* 6 pF from vout into the output cascode source, scaled with the amplifier's transconductance
* to hold the phase margin at 0.1 mA at the fast corner. Four units, because the drawn mim stops
* at 30 um a side
xcc vout casc sky130_fd_pr__cap_mim_m3_1 w=27.31 l=27.31 m=4

* direct miller capacitor
* 1.7 pF carries the phase lead past the cascode's and the mirror's poles, near 4 MHz at 0.1 mA
* and 40 MHz at 20 mA. It ties the gate to a quiet node as c1 does
xcm vout gate sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* gate clamp
* a w=1 copy of the pass device feeds a sink of ten times ib_ea, about 20 uA (14 uA at slow). Any
* excess is mirrored four times into the gate. In dropout on the power-up ramp the gate then waits
* at the clamp level instead of near vss and has less to catch up.
* The copy is saturated while the pass device is in triode at 2.1 V, so it passes about 1/1750 of
* the load current (1/1580 at slow), not its 1/3000 share of width. At 2.1 V and slow the clamp
* starts to act at about 24 mA, and the output is 1.729 V at 30 mA. A looser limit raised the
* power-up overshoot at fast above 90 mV
xlimit_sense limit_sense gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit_sink limit_sense ib_ea vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xlimit_diode limit_sense limit_sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlimit_mirror limit_pull limit_sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlimit_pdiode limit_pull limit_pull vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlimit_source gate limit_pull vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends eldrail_core
