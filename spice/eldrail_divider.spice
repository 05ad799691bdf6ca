.subckt eldrail_divider vout vss fb pg_rise pg_fall

* row-end dummies
* each is shorted to the string node beside it, where the string turns to the next row
xdummy1_left vss vss vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xdummy1_right n22 n22 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xdummy2_right n22 n22 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xdummy2_left n44 n44 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xdummy3_left n44 n44 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xdummy3_right n66 n66 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xdummy4_right n66 n66 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xdummy4_left n86 n86 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xdummy5_left n86 n86 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xdummy5_right vout vout vss sky130_fd_pr__res_high_po w=1.41 l=7.83

* string
* 108 units of 2.08 kohm make 225 kohm, which sets the noise at fb and the amplifier's input pole.
* w=1.41 is a width that magic draws, and l=7.83 gives the unit of the former w=1.5 l=8.4 within 1 ohm.
* fb is tapped at unit 72, pg_rise at 75.5 (1.717 V) and pg_fall at 79.5 (1.630 V), counted from vss
xunit1 vss n1 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit2 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit3 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit4 n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit5 n4 n5 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit6 n5 n6 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit7 n6 n7 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit8 n7 n8 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit9 n8 n9 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit10 n9 n10 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit11 n10 n11 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit12 n11 n12 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit13 n12 n13 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit14 n13 n14 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit15 n14 n15 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit16 n15 n16 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit17 n16 n17 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit18 n17 n18 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit19 n18 n19 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit20 n19 n20 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit21 n20 n21 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit22 n21 n22 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit23 n22 n23 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit24 n23 n24 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit25 n24 n25 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit26 n25 n26 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit27 n26 n27 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit28 n27 n28 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit29 n28 n29 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit30 n29 n30 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit31 n30 n31 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit32 n31 n32 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit33 n32 n33 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit34 n33 n34 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit35 n34 n35 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit36 n35 n36 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit37 n36 n37 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit38 n37 n38 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit39 n38 n39 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit40 n39 n40 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit41 n40 n41 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit42 n41 n42 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit43 n42 n43 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit44 n43 n44 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit45 n44 n45 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit46 n45 n46 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit47 n46 n47 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit48 n47 n48 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit49 n48 n49 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit50 n49 n50 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit51 n50 n51 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit52 n51 n52 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit53 n52 n53 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit54 n53 n54 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit55 n54 n55 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit56 n55 n56 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit57 n56 n57 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit58 n57 n58 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit59 n58 n59 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit60 n59 n60 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit61 n60 n61 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit62 n61 n62 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit63 n62 n63 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit64 n63 n64 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit65 n64 n65 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit66 n65 n66 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit67 n66 n67 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit68 n67 n68 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit69 n68 n69 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit70 n69 n70 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit71 n70 n71 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit72 n71 fb vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit73 fb n73 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit74 n73 n74 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit75 n74 n75 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
* unit 76 in two halves with pg_rise between them. Each half keeps a whole unit's contact head
* (about 220 ohm), so l=3.31 rather than 3.92 makes the pair one unit within 1 ohm at 27 C, 6 ohm
* at -40 C and 8 ohm at 85 C, at most 0.2 mV of output
xunit76_lower n75 pg_rise vss sky130_fd_pr__res_high_po w=1.41 l=3.31
xunit76_upper pg_rise n76 vss sky130_fd_pr__res_high_po w=1.41 l=3.31
xunit77 n76 n77 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit78 n77 n78 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit79 n78 n79 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
* unit 80 in two halves with pg_fall between them, as unit 76. The tap sits half a unit below
* 1.620 V because the comparator's delay reads the fall about 10 mV low on the 10 us ramp
xunit80_lower n79 pg_fall vss sky130_fd_pr__res_high_po w=1.41 l=3.31
xunit80_upper pg_fall n80 vss sky130_fd_pr__res_high_po w=1.41 l=3.31
xunit81 n80 n81 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit82 n81 n82 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit83 n82 n83 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit84 n83 n84 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit85 n84 n85 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit86 n85 n86 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit87 n86 n87 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit88 n87 n88 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit89 n88 n89 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit90 n89 n90 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit91 n90 n91 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit92 n91 n92 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit93 n92 n93 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit94 n93 n94 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit95 n94 n95 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit96 n95 n96 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit97 n96 n97 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit98 n97 n98 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit99 n98 n99 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit100 n99 n100 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit101 n100 n101 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit102 n101 n102 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit103 n102 n103 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit104 n103 n104 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit105 n104 n105 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit106 n105 n106 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit107 n106 n107 vss sky130_fd_pr__res_high_po w=1.41 l=7.83
xunit108 n107 vout vss sky130_fd_pr__res_high_po w=1.41 l=7.83

* feedforward capacitor
* twice the amplifier's 1.5 pF input capacitance, so the fb ratio holds at high frequency as at dc.
* Two units, because the drawn mim stops at 30 um a side. The bottom plate's wiring to the substrate
* goes on vout, so the top plate is fb
xcff fb vout sky130_fd_pr__cap_mim_m3_1 w=27.22 l=27.22 m=2
.ends eldrail_divider
