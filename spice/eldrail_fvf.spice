.subckt eldrail_fvf vout vss x ib
* bias diode and replica sink
* 1 uA from the bias block, long for matching with m24
xmb ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6b n6 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* m5 gate replica
* m6 sets the source-gate voltage of m5 at dc only, so m5 keeps its gm at signal frequencies
xm6 n6 n6 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.5 Mohm and 5 pF hold the gate to vss above 64 kHz, below the servo's crossover
xrh n6 g5 vss sky130_fd_pr__res_high_po w=0.35 l=538
xch g5 vss sky130_fd_pr__cap_mim_m3_1 w=28.79 l=28.79 m=3

* fvf transistor m5
* eight units of m6 give 8 uA and a gm near 50 uS
xm5a x g5 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5b x g5 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5c x g5 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5d x g5 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5e x g5 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5f x g5 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5g x g5 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5h x g5 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink m24
* eight units of mb, degenerated to about 40 uS
xm24a x h s24 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm24b x h s24 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm24c x h s24 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm24d x h s24 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm24e x h s24 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm24f x h s24 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm24g x h s24 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm24h x h s24 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 kohm
xrdeg s24 vss vss sky130_fd_pr__res_high_po w=0.35 l=10.8

* x servo
* at dc x is m24's diode. above 17 kHz rz hands m24 four fifths of x, so x is a resistive
* node of about 30 kohm, the servo has one dominant pole and c1 adds phase lead to the main loop
xrs x h vss sky130_fd_pr__res_high_po w=0.35 l=248
xrz h hz vss sky130_fd_pr__res_high_po w=0.35 l=990
xcs hz vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75 m=6
.ends eldrail_fvf
