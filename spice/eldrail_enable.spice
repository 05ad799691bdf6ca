.subckt eldrail_enable vin vss en on off gate vout clear

* input stage
* en meets an nmos gate only, so a 1.8 V high never sees a pmos on vin
xinput sense en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* five 20 um channels in series set the standing current with en high, 0.3 uA at 3.3 V
xpull1 pull1 vss vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull2 pull2 vss pull1 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull3 pull3 vss pull2 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull4 pull4 vss pull3 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull5 sense vss pull4 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hysteresis, a second pull-up only while shut down
xhold1 hold on vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2 sense on hold vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sense follows vin up a ramp before the pull-ups conduct, so that with en low the first inverter
* never sees a low input. Its few fF are most of what the pull-ups charge when en falls
xsense_cap vin sense sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* vin-domain inverters
* the first is small to keep sense light
xsense_p enabled sense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_n enabled sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_p off enabled vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_n off enabled vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_p on off vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xon_n on off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass gate held at vin
* the hold lets go some us after on rises, once the bias and the amplifier have settled. Released
* with them, the gate met an amplifier still overdriven by the bias kick, and the output overshot
xgate_hold gate release vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrelease_reset release off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* five 20 um channels charge release, and conduct only while it rises
xrelease1 release1 off vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease2 release2 off release1 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease3 release3 off release2 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease4 release4 off release3 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease5 release off release4 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the capacitor sets the delay, and carries release up an input ramp with en high, so that the
* hold never meets the amplifier's start-up pull-down
xrelease_cap vin release sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* output discharge
xdischarge drain off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdischarge_res vout drain vss sky130_fd_pr__res_high_po w=2.85 l=8

* power-down clear
* sense is pushed below vss by the input's fall. Tied to vin, it rides the next ramp from its foot
* as on a first power-up, so that with en low the first inverter never sees a low input
xclear_sense sense clear vin vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends eldrail_enable
