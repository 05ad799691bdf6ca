.subckt eldrail_cout vout vss
* load capacitor
* 16 units of 56 x 56 um at 2 fF/um2 give 100 pF
xc1 vout vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xc2 vout vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xc3 vout vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xc4 vout vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xc5 vout vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xc6 vout vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xc7 vout vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xc8 vout vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xc9 vout vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xc10 vout vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xc11 vout vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xc12 vout vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xc13 vout vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xc14 vout vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xc15 vout vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xc16 vout vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56
.ends eldrail_cout
