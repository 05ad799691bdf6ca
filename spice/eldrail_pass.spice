.subckt eldrail_pass vin gate vout sense vss
* pass device
* 100 fingers of 30/0.5 give 3000 um, so 20 mA at ss, -40 C and 2.1 V leaves the gate near 0.6 V
xmp drain gate_end source vin sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=100

* current-limit sense
* one whole finger of the array, 1/100 of the pass current
xsense sense gate_end source vin sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* source and drain straps
* 10 squares of met4 each, about 0.5 ohm apiece with vias
rsource vin source sky130_fd_pr__res_generic_m4 w=20 l=200
rdrain drain vout sky130_fd_pr__res_generic_m4 w=20 l=200

* gate feed
* met1 run from the core plus the poly spread over the array
rgate gate gate_end sky130_fd_pr__res_generic_m1 w=1 l=400
cgatewire gate_end vss 0.3p
.ends eldrail_pass
