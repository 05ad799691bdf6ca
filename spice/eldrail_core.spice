.subckt eldrail_core vin vss vref fb vout gate ib_ea ib_fvf
xea vin vss fb vref gate casc ib_ea eldrail_ea
xfvf vout vss x ib_fvf eldrail_fvf

* coupling capacitor c1
* bottom plate on the gate keeps x light. 1.5 pF, because x is ground-referred and every pF
* from the gate to a quiet node costs supply rejection at 100 kHz
xc1 x gate sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* cascode miller capacitor
* 5 pF from vout into the output cascode source, scaled with the amplifier's transconductance
* to hold the phase margin at 0.1 mA
xcc vout casc sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* direct miller capacitor
* 1 pF carries the phase lead past the cascode's pole at 20 mA, where the crossover is near 30 MHz
xcm vout gate sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends eldrail_core
