.subckt eldrail_limit vin vss vref vout sense pull tail on clear

* reference buffer
* vref comes through 10 kohm, so it only sees gates. The bias block sinks 1 uA from tail
xref_plus drive vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref_minus load rt tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_diode load load vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_mirror drive load vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compensation
* to vin, so that drive keeps the reference and trip sources' source-gate voltage through an input
* edge. The 30 kohm puts a zero near the pole at rt, where the 1 Mohm meets its own capacitance
xref_zero drive comp vss sky130_fd_pr__res_high_po w=0.35 l=30
xref_comp comp vin sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=3

* reference current
* 1.2 V across 1 Mohm of res_high_po spreads far less over the corners than the bias current does
xref_source rt drive vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_res rt vss vss sky130_fd_pr__res_high_po w=0.35 l=1075

* sense drain held at vout
* the replica diode sits on vout with a quarter of the reference current, so the cascode puts the
* sense drain near vout from about 150 uA of sense current up and the sense finger sees the pass
* device's source-drain voltage. Below that the drain rises above vout and the finger reads low,
* which keeps the limit clear of the load margin in dropout. With vout near zero both devices are
* saturated
xref_copy iref drive vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_diode iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreplica_sink bias iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreplica bias bias vout vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode sn bias sense vin sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58

* start
* until the buffer regulates, the trip is near zero and the replica has no current, so start holds
* the limit in a mode of its own. A replica current that does not wait for the reference lets the
* cascode pass the sense current as soon as the pass device conducts, and a floor from vin through a
* resistor stands in for the trip, at 0.83 to 1.07 of it in a short. A trip that starts at zero held
* a normal start below power-good's threshold until the reference came up, at slow not before the
* input's ramp had ended
xstart_kick on start sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xstart_pull1 start_pull1 vss on vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_pull2 start_pull2 vss start_pull1 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_pull3 start vss start_pull2 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunning_p running start vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunning_n running start vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstarting_p starting running vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstarting_n starting running vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* end of start
* a copy of the buffer's load diode conducts once rt comes within about 80 mV of vref, and eight
* times its current outweighs the pull-up
xready ready load vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xready_diode ready ready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_reset start ready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica current while starting
* the gate on vref sets 0.24 to 0.51 uA at any input, near the copy's own 0.3 uA, so that in a
* normal start the sense drain stays near vout and the finger reads the pass device's share
xreplica_start bias start replica_start vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplica_start_sink replica_start vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* floor
* the floor is the excess diode's source-gate voltage across 11 kohm, which follows the reference
* over the corners because both sit on res_high_po
xfloor_switch floor_top running vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfloor_res floor_top compare vss sky130_fd_pr__res_high_po w=0.35 l=10

* trip steered away while starting
* the trip units stay on drive and their current goes to vss, so the trip reaches compare whole and
* the floor has left it before
xtrip_switch_p compare starting trip vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrip_switch_n compare running trip vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrip_dump vss running trip vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sense current, a quarter of it compared with the trip
xsense_diode sn sn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8
xsense_copy compare sn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2

* trip
* 75 units of the reference source, 90 uA against a quarter of the sense current. The limit starts
* near 29 mA with the output in regulation at slow and 85 C, where the sense drain sits at vout. In
* a short the drain sits about a threshold above ground, the finger reads low by its length
* modulation, and the output current settles 1.5 times higher
xtrip trip drive vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=75

* excess into the gate
* gain of 6 from the excess at compare, 1.5 from the sense finger's. The amplifier sinks about
* 40 uA from the gate in a short, so a higher gain holds the short current closer to the onset, at
* the cost of the limit loop's margin
xexcess compare compare vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull pull compare vin vin sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* more pull while starting
* near 1.5 V of input compare has only about 0.3 V left, and the amplifier's start-up pulls the gate
* down with 100 uA or more. About seven times the pull holds the start into a short there, with
* 54 deg or more of margin in a short. The gate is switched rather than the drain, because 36 by
* 1 um of gate left on compare took 13 deg from the margin after the start
xpull_start pull pull_start vin vin sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
xpull_start_on_p pull_start running compare vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_start_on_n pull_start starting compare vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_start_off pull_start starting vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shutdown
* drive at vin turns the reference, its 1 Mohm path and the trip off
xoff_drive drive on vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clear
* start is pushed below vss when on falls, and would take less of the next kick
xclear_start start clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends eldrail_limit
