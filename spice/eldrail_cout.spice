.subckt eldrail_cout vout vss
* load capacitor
* 56 units of 29.72 um make 100 pF at the typical cap corner, area and edge together (88 pF at low,
* 112.5 pF at high). The drawn mim stops at 30 um a side, and 8 columns of 7 keep the array square
xc vout vss sky130_fd_pr__cap_mim_m3_1 w=29.72 l=29.72 m=56
.ends eldrail_cout
