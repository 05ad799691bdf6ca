.subckt eldrail_pgood vin vss vref pg_rise pg_fall ib pgood

* bias
* 1 uA diode, about 0.92 V at typical
xbias ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 100 kohm keeps the switching tail from kicking ib and the other tail
xtg_rise ib tg_rise vss sky130_fd_pr__res_high_po w=0.5 l=150
xtg_fall ib tg_fall vss sky130_fd_pr__res_high_po w=0.5 l=150

* reference filters
* 100 kohm and 0.3 pF per pair, so the pair that turns on does not kick the one in charge
xvr_rise vref vr_rise vss sky130_fd_pr__res_high_po w=0.5 l=150
xvr_fall vref vr_fall vss sky130_fd_pr__res_high_po w=0.5 l=150
xvr_rise_cap vss vr_rise vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvr_fall_cap vss vr_fall vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tails
* 10 uA each, which wins back the speed that the larger pair and load cost: at 7 uA the rise on
* the 10 us ramp read 1.760 V at ss with low resistors
xtail_rise src_rise tg_rise rise_foot vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail_fall src_fall tg_fall fall_foot vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* switches at the foot, a few mV across them when on
xsteer_rise rise_foot sel_rise vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsteer_fall fall_foot sel_fall vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 20 nA always on, so the idle pair's source sits near its working level. The idle pair
* votes against the active one, and at 0.2 uA it pulled the two thresholds 10 mV towards each other
xkeep_rise src_rise tg_rise vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_fall src_fall tg_fall vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pairs
* 32 um2, w/l 8 keeps weak inversion for headroom at 1.7 V. With 24 um2 pairs, 2 um2 load units and
* the smaller second stage the falling threshold on the power-up bench spread to 1.5944 V (mean
* - 3 sigma of 30 samples, fast), under pgood_fall_threshold. Larger devices load the taps and o1
* and slow the comparator
xrise_in o1 pg_rise src_rise vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrise_ref a vr_rise src_rise vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfall_in o1 pg_fall src_fall vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfall_ref a vr_fall src_fall vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* load mirror
* identical w/l 0.5 units of 8 um2, out of weak inversion so the load adds little offset
xload_diode1 a a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_diode2 a a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_diode3 a a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_diode4 a a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_diode5 a a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_diode6 a a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_diode7 a a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_diode8 a a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_diode9 a a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_diode10 a a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_mirror1 o1 a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_mirror2 o1 a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_mirror3 o1 a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_mirror4 o1 a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_mirror5 o1 a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_mirror6 o1 a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_mirror7 o1 a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_mirror8 o1 a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_mirror9 o1 a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tenth unit on o1 limits the gain to about 9 and stops o1 collapsing while power is good.
* It keeps w/l 0.5 at an eighth of the unit's area, so o1 stays light
xclamp o1 o1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=1.4 ad=0.203 as=0.203 pd=2.18 ps=2.18

* second stage
* ten times the clamp's w/l, so it matches the sink with the pair balanced. The first stage's gain
* of about 9 divides this stage's mismatch only a little, so it and the clamp grew with the pair
* (the larger pair and load alone did not narrow the fall spread at typical), to about twice
* their first area: at four times the rise on the ramp came too late
xgain o2 o1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=0.7 ad=1.015 as=1.015 pd=7.58 ps=7.58
* 3 uA sink
xsink o2 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* holds o2 low from the reference alone while ib is still zero, about 0.15 uA
xdefault o2 vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* state hold
* 40 nA into the mirror by state, a few mV of hysteresis so the changeover cannot chatter
xhold_high o1 o2 hold_high_src vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_high_limit hold_high_src ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_low a n3 hold_low_src vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_low_limit hold_low_src ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
* small first inverter so o2 stays light
xinv_p n3 o2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_n n3 o2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives 50 fF in about 1 ns at 1.8 V
xout_p pgood n3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_n pgood n3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair select
* the cross-coupled nor pair turns the new pair on before the old one goes off, at every supply
* minimum logic
xnor_fall_pa fall_mid pgood vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_fall_pb fall_n rise_n fall_mid vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_fall_na fall_n pgood vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_fall_nb fall_n rise_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_rise_pa rise_mid n3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_rise_pb rise_n fall_n rise_mid vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_rise_na rise_n n3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_rise_nb rise_n fall_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* selects rise fast and fall through a 0.1 uA pull-down, so the old pair stays on for about 100 ns
xsel_fall_p sel_fall fall_n vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_fall_n sel_fall fall_n fall_slow vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_rise_p sel_rise rise_n vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_rise_n sel_rise rise_n rise_slow vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslow_fall fall_slow ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslow_rise rise_slow ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* regeneration
* about 8 fF from o2 to the mirror gate. A falling o2 pulls a down and the mirror drives o1
* harder, which turns xgain off sooner. It acts on edges only, so the static thresholds stay put
xregen o2 a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends eldrail_pgood
