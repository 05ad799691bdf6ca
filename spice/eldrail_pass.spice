.subckt eldrail_pass vin gate vout sense vss
* pass device
* 100 fingers of 30/0.5 give 3000 um, so 20 mA at ss, -40 C and 2.1 V leaves the gate near 0.6 V
* neighbouring fingers share their source and drain strips, so each finger has half a strip a side
xmp vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=1 ad=4.35 as=4.35 pd=30.29 ps=30.29 m=100

* current-limit sense
* one whole finger of the same array, so it carries 1/100 of the pass current at the same terminal voltages
xsense sense gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=1 ad=4.35 as=4.35 pd=30.29 ps=30.29
.ends eldrail_pass
