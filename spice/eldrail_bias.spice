.subckt eldrail_bias vin vss ib_ea ib_fvf ib_pg ib_lim on off clear

* pmos mirror
* w/l 0.35 keeps the mirror in strong inversion for a low drain sensitivity, and leaves xmn2 0.19 V at 1.7 V, ss, -40 C
xmp1 ngate pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=10 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmp2 pgate pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=10 ad=1.015 as=1.015 pd=7.58 ps=7.58

* nmos pair, k = 8
* 1 uA in moderate inversion, long for a low drain sensitivity
xmn1 ngate ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* eight separate units of xmn1, so that the ratio holds under mismatch
xmn2a pgate ngate nsource vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2b pgate ngate nsource vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2c pgate ngate nsource vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2d pgate ngate nsource vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2e pgate ngate nsource vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2f pgate ngate nsource vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2g pgate ngate nsource vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2h pgate ngate nsource vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* about 81 kohm, 81 mV at the 1 uA that gives 2 uA on ib_ea at typical
xr nsource vss vss sky130_fd_pr__res_high_po w=1 l=250

* outputs
* unit copies of xmp2, two for ib_ea
xmpea1 ib_ea pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=10 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmpea2 ib_ea pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=10 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmpfvf ib_fvf pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=10 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmppg ib_pg pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=10 ad=1.015 as=1.015 pd=7.58 ps=7.58
* a copy of xmn1 sinks the current limit's buffer tail
xmnlim ib_lim ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* start-up
* twelve 20 um channels in series keep the running draw under 0.1 uA at 3.6 V, ff, 85 C
* in shutdown the stack is cut at its source, because ngate at vss would leave it fully on
xmsp0 stack0 off vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the gates sit on ngate rather than vss, so the stack weakens once the core runs
xmsp1 stack1 ngate stack0 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp2 stack2 ngate stack1 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp3 stack3 ngate stack2 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp4 stack4 ngate stack3 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp5 stack5 ngate stack4 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp6 stack6 ngate stack5 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp7 stack7 ngate stack6 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp8 stack8 ngate stack7 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp9 stack9 ngate stack8 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp10 stack10 ngate stack9 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp11 stack11 ngate stack10 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp12 kick ngate stack11 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 75 fF from on lifts kick during a fast ramp and on en rising, when the input is already
* up, and the stack covers slow ramps. A capacitor from vin as well made the kick stronger and
* earlier on the ramp, and the power-up overshoot larger
xmsc on kick sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* a copy of xmn1, so that it sinks ten times the stack's current once the core runs
xmsd kick ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pulls pgate well below the threshold of xmp2 within the 1 us ramp
xmsu pgate kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shutdown
xoff_pgate pgate on vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_ngate ngate off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_kick kick off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clear
* with the input at 0 V the bias lines, the kick and the start nodes keep charge for tens of us,
* and a power-up from there starts late and lets power-good rise twice. hold is left charged when
* the input falls, and clear takes it once the input is below an nmos threshold (0.6 to 1.0 V over
* the corners), so every such node is held at vss, or start at vin, until the input rises past
* that threshold again
* the diode's source junction into the well on hold carries hold to 0.14 to 0.46 V below the input,
* a forward bias that a drawn block must keep in a well of its own, away from the substrate pnp
xclear_hold_diode hold hold vin hold sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.8 pF, many times the gates and the wiring that clear drives
xclear_hold_cap hold vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* both conduct while a falling input is between their thresholds and drain part of hold, the more
* the slower the fall. The pmos is weak, so the pull-down wins as soon as the input passes its
* threshold
xclear_up clear vin hold hold sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear_down clear vin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ngate, the kick (pushed below vss by on falling), the output lines and on itself
xclear_ngate ngate clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclear_kick kick clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclear_ea ib_ea clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclear_fvf ib_fvf clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclear_pg ib_pg clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclear_lim ib_lim clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclear_on on clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends eldrail_bias
