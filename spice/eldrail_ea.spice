.subckt eldrail_ea vin vss inp inm out casc ib on off clear

* bias diode and nmos mirrors
* w/l 4 keeps the mirrors near 0.1 V vdsat, so the tail still has 0.21 V margin at the slow corner
xbias_diode ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 15 uA tail. The supply rejection at 100 kHz grows with the pair's transconductance, and the
* light-load phase margin falls by about 2 degrees for each further uA
xtail tail ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=4 ad=34.8 as=34.8 pd=240.58 ps=240.58
* 3 uA down the folding-source chain
xbias_fold_sink bias_pcascode ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* folding-source chain
* copies of a folding source and its cascode at one ninth of the current, so the copy's drain
* voltage is the folding sources' own. The resistor's drop between the two gates splits the 0.35 V
* at the top of the swing between the folding sources and the output cascode. Its length balances
* that split between ff with low and with high resistors at 85 C and 3.6 V: the gain at the top is
* 50.7 and 50.9 dB at l = 48 against 51.1 and 47.0 dB at l = 62 (ea_block)
xbias_fold_diode fold_copy bias_fold vin vin sky130_fd_pr__pfet_g5v0d10v5 w=28.7 l=2 ad=8.323 as=8.323 pd=57.98 ps=57.98
xbias_pcascode_copy bias_fold bias_pcascode fold_copy vin sky130_fd_pr__pfet_g5v0d10v5 w=63 l=1 ad=18.27 as=18.27 pd=126.58 ps=126.58
xbias_pcascode_res bias_fold bias_pcascode vss sky130_fd_pr__res_high_po w=0.35 l=48

* start-up pull-down
* the ramp lifts start through 0.39 pF. Until the nmos cascode bias is up, xstart_pull turns the
* folding sources and every bias that hangs on them on, and xstart_gate keeps the pass device on,
* because the amplifier can only source until then. Start is released by the nmos cascode bias
* rather than by ib, because that bias comes last. A 1 ms ramp still lifts start to about 1.05 V
* (slow), and the bias releases it about 1.5 us after that peak.
* xstart_casc holds casc low for as long as the gate is held. On a restart soon after a power-down
* the charge left on the bias nodes weakens start, and Cc otherwise carried casc up with the output
* and cut off the output cascode just before start let go
xstart_cap vin start sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xstart_release start bias_ncascode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xstart_pull bias_fold start vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart_gate out start vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstart_casc casc start vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 1 pF holds the cascode gate to vin at high frequency
xbias_pcascode_cap vin bias_pcascode sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 4 uA into the nmos cascode diode, so that the 3.5 pF of cascode gates follows a 10 us power-up ramp
xbias_ncascode_source bias_ncascode bias_fold vin vin sky130_fd_pr__pfet_g5v0d10v5 w=38.3 l=2 ad=11.107 as=11.107 pd=77.18 ps=77.18

* nmos cascode bias
* puts casc 0.05 to 0.1 V above the mirror vdsat, so the output keeps its gain at 0.35 V
xbias_ncascode_diode bias_ncascode bias_ncascode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* the cascode gate is a 4 uA node. The 0.2 pF keeps Cc from dragging it along with casc above a
* few hundred kHz, where the compensation relies on the cascode transconductance
xbias_ncascode_cap vss bias_ncascode sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* input pair
* weak inversion at 7.5 uA each. Area for flicker and offset, l = 1 for a low gate voltage at ss
xinput_p fold_mirror inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 ad=116 as=116 pd=800.58 ps=800.58
xinput_m fold_out inm tail vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 ad=116 as=116 pd=800.58 ps=800.58

* folding sources
* 28 uA each at 0.09 to 0.12 V of saturation voltage, so the output swings to 0.35 V below vin
xfold_mirror fold_mirror bias_fold vin vin sky130_fd_pr__pfet_g5v0d10v5 w=270 l=2 ad=78.3 as=78.3 pd=540.58 ps=540.58
xfold_out fold_out bias_fold vin vin sky130_fd_pr__pfet_g5v0d10v5 w=270 l=2 ad=78.3 as=78.3 pd=540.58 ps=540.58

* pmos cascodes
* weak inversion for about 0.12 V of saturation voltage. Longer channels give more gain but also
* substrate current, which at l = 1.5 took 10 dB of the gain at out = 1.0 V
xcascode_p_mirror mirror bias_pcascode fold_mirror vin sky130_fd_pr__pfet_g5v0d10v5 w=460 l=1 ad=133.4 as=133.4 pd=920.58 ps=920.58
xcascode_p_out out bias_pcascode fold_out vin sky130_fd_pr__pfet_g5v0d10v5 w=460 l=1 ad=133.4 as=133.4 pd=920.58 ps=920.58

* nmos cascodes
* 20 uA each in weak inversion for a high gm_c. A wider or longer cascode adds capacitance on casc
* and costs phase margin at 0.1 mA
xcascode_n_mirror mirror bias_ncascode mirror_source vss sky130_fd_pr__nfet_g5v0d10v5 w=600 l=1 ad=174 as=174 pd=1200.58 ps=1200.58
xcascode_n_out out bias_ncascode casc vss sky130_fd_pr__nfet_g5v0d10v5 w=600 l=1 ad=174 as=174 pd=1200.58 ps=1200.58

* nmos mirror
* vdsat under 0.08 V. Area trades flicker against the mirror pole at 6 to 8 MHz
xmirror_in mirror_source mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=3 ad=69.6 as=69.6 pd=480.58 ps=480.58
xmirror_out casc mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=3 ad=69.6 as=69.6 pd=480.58 ps=480.58

* slew boost pair
* the tail comes from bias_fold like the thresholds, so the boost cannot fire at power-up
* before the thresholds conduct
xboost_feed boost_bias bias_fold vin vin sky130_fd_pr__pfet_g5v0d10v5 w=38.3 l=2 ad=11.107 as=11.107 pd=77.18 ps=77.18
xboost_bias boost_bias boost_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 4 uA tail, the only boost current at rest besides its feed
xboost_tail boost_tail boost_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* weak inversion for a steep split, 0.21 V tail margin at ss
xboost_p boost_up inp boost_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58
xboost_m boost_down inm boost_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58

* boost threshold
* 3.8 uA each, 0.95 of the boost tail, so the boost acts only beyond about 100 mV of error. A
* narrower dead zone let the boost fire in turn up and down during the power-up ramp.
xthreshold_up boost_up bias_fold vin vin sky130_fd_pr__pfet_g5v0d10v5 w=36.4 l=2 ad=10.556 as=10.556 pd=73.38 ps=73.38
xthreshold_down boost_down bias_fold vin vin sky130_fd_pr__pfet_g5v0d10v5 w=36.4 l=2 ad=10.556 as=10.556 pd=73.38 ps=73.38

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

* shutdown
* every bias line is held, because a free bias_fold creeps back up its chain for tens of us and
* the folding sources and cascodes conduct until it gets there
xoff_fold bias_fold on vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_pcascode bias_pcascode on vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_ncascode bias_ncascode off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a ramp with en low would otherwise leave start high and its pull-downs against the gate hold
xoff_start start off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clear
* bias_ncascode left charged keeps xstart_release partly on, and start left below vss by the
* input's fall lags the next ramp. start is tied to vin rather than vss, so that it rides the
* next ramp from its foot as on a first power-up
xclear_ncascode bias_ncascode clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclear_start start clear vin vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends eldrail_ea
