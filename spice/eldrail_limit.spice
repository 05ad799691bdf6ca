.subckt eldrail_limit vin vss vref vout sense pull tail on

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

* sense current, a quarter of it compared with the trip
xsense_diode sn sn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8
xsense_copy compare sn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2

* trip
* 75 units of the reference source, 90 uA against a quarter of the sense current. The limit starts
* near 29 mA with the output in regulation at slow and 85 C, where the sense drain sits at vout. In
* a short the drain sits about a threshold above ground, the finger reads low by its length
* modulation, and the output current settles 1.5 times higher
xtrip compare drive vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=75

* excess into the gate
* gain of 6 from the excess at compare, 1.5 from the sense finger's. The amplifier sinks about
* 40 uA from the gate in a short, so a higher gain holds the short current closer to the onset, at
* the cost of the limit loop's margin
xexcess compare compare vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull pull compare vin vin sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* shutdown
* drive at vin turns the reference, its 1 Mohm path and the trip off
xoff_drive drive on vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends eldrail_limit
