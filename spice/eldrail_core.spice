.subckt eldrail_core vin vss vref fb vout gate ib_ea ib_fvf
xea vin vss fb vref gate casc ib_ea eldrail_ea
xfvf vout vss x ib_fvf eldrail_fvf

* coupling capacitor c1
* bottom plate on the gate keeps x light; 5 pF moves the gate about half of x's travel
xc1 x gate sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* cascode miller capacitor
* 3 pF from vout into the output cascode source
xcc vout casc sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
.ends eldrail_core
