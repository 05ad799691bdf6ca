.subckt eldrail_ea vin vss inp inm out casc ib

* bias diode and nmos mirrors
* w/l 4 keeps the mirrors near 0.1 V vdsat, so the tail still has 0.21 V margin at the slow corner
xbias_diode ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 11 uA tail, sized with c1 for 26 dB of supply rejection at 100 kHz
xtail tail ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=88 l=4 ad=25.52 as=25.52 pd=176.58 ps=176.58
* 3 uA into the folding source diode, so the folding sources keep the mirror fed during a power-up ramp
xbias_fold_sink bias_fold ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 1 uA, still saturated at 0.28 V on the slow corner
xbias_pcascode_sink bias_pcascode ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos bias
* same l as the folding sources
xbias_fold_diode bias_fold bias_fold vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* weak diode, leaves 0.54 to 0.73 V across the folding sources
xbias_pcascode_diode bias_pcascode bias_pcascode vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.45 l=5 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
* 1 pF holds the cascode gate to vin at high frequency
xbias_pcascode_cap vin bias_pcascode sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 4 uA into the nmos cascode diode, so that the 3.5 pF of cascode gates follows a 10 us power-up ramp
xbias_ncascode_source bias_ncascode bias_fold vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* nmos cascode bias
* puts casc 0.2 V above the mirror vdsat and low enough for gain at out = 0.5 V
xbias_ncascode_diode bias_ncascode bias_ncascode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* the cascode gate is a 4 uA node. Without 2 pF on it, Cc drags it along with casc above a few
* hundred kHz and takes away part of the cascode transconductance that the compensation relies on.
xbias_ncascode_cap vss bias_ncascode sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* input pair
* weak inversion, 75 uS each at 4 uA. Area for flicker and offset, l = 1 for a low gate voltage at ss
xinput_p fold_mirror inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 ad=116 as=116 pd=800.58 ps=800.58
xinput_m fold_out inm tail vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 ad=116 as=116 pd=800.58 ps=800.58

* folding sources
* 28 uA each, long and strongly inverted for a low gm, low flicker and low offset
xfold_mirror fold_mirror bias_fold vin vin sky130_fd_pr__pfet_g5v0d10v5 w=47 l=8 ad=13.63 as=13.63 pd=94.58 ps=94.58
xfold_out fold_out bias_fold vin vin sky130_fd_pr__pfet_g5v0d10v5 w=47 l=8 ad=13.63 as=13.63 pd=94.58 ps=94.58

* pmos cascodes
* weak inversion and short l keep the source-gate voltage low at 2.1 V input
xcascode_p_mirror mirror bias_pcascode fold_mirror vin sky130_fd_pr__pfet_g5v0d10v5 w=320 l=0.7 ad=92.8 as=92.8 pd=640.58 ps=640.58
xcascode_p_out out bias_pcascode fold_out vin sky130_fd_pr__pfet_g5v0d10v5 w=320 l=0.7 ad=92.8 as=92.8 pd=640.58 ps=640.58

* nmos cascodes
* 22 uA each in weak inversion for a high gm_c, l = 1 for gain
xcascode_n_mirror mirror bias_ncascode mirror_source vss sky130_fd_pr__nfet_g5v0d10v5 w=600 l=1 ad=174 as=174 pd=1200.58 ps=1200.58
xcascode_n_out out bias_ncascode casc vss sky130_fd_pr__nfet_g5v0d10v5 w=600 l=1 ad=174 as=174 pd=1200.58 ps=1200.58

* nmos mirror
* vdsat under 0.08 V. Area trades flicker against the mirror pole at 6 to 8 MHz
xmirror_in mirror_source mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=3 ad=69.6 as=69.6 pd=480.58 ps=480.58
xmirror_out casc mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=3 ad=69.6 as=69.6 pd=480.58 ps=480.58

* slew boost pair
* the tail comes from bias_fold like the thresholds, so the boost cannot fire at power-up
* before the thresholds conduct
xboost_feed boost_bias bias_fold vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xboost_bias boost_bias boost_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 4 uA tail, the only boost current at rest besides its feed
xboost_tail boost_tail boost_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* weak inversion for a steep split, 0.21 V tail margin at ss
xboost_p boost_up inp boost_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58
xboost_m boost_down inm boost_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58

* boost threshold
* 3.8 uA each, 0.95 of the boost tail, so the boost acts only beyond about 100 mV of error. A
* narrower dead zone let the boost fire in turn up and down during the power-up ramp.
xthreshold_up boost_up bias_fold vin vin sky130_fd_pr__pfet_g5v0d10v5 w=9.5 l=8 ad=2.755 as=2.755 pd=19.58 ps=19.58
xthreshold_down boost_down bias_fold vin vin sky130_fd_pr__pfet_g5v0d10v5 w=9.5 l=8 ad=2.755 as=2.755 pd=19.58 ps=19.58

* boost mirrors
* diodes in strong inversion for ratio accuracy
xboost_diode_up boost_up boost_up vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboost_diode_down boost_down boost_down vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 100 times the diode current into out, l = 2 keeps boost_up light
xsource_up out boost_up vin vin sky130_fd_pr__pfet_g5v0d10v5 w=43 l=2 ad=12.47 as=12.47 pd=86.58 ps=86.58
* 26 times into the sink diode
xsource_down sink_gate boost_down vin vin sky130_fd_pr__pfet_g5v0d10v5 w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58
* strong inversion for ratio accuracy
xsink_diode sink_gate sink_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 3.9 times, about 100 in all
xsink_out out sink_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.9 l=4 ad=1.131 as=1.131 pd=8.38 ps=8.38

.ends eldrail_ea
