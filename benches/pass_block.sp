* eldrail_pass block testbench: drop at 20 mA with the gate at 0.35 V, and the sense finger's share
.include ../spice/eldrail_pass.spice
.param vdd=3.3

* pass device at the corner's supply, gate at the amplifier's lowest swing
vsupply supply 0 {vdd}
rstrap_source supply vin_pass sky130_fd_pr__res_generic_m4 w=10 l=6.51
vgate gate_drive 0 0.35
rgate gate_drive gate 10k
xpass vin_pass gate pass_drain sense 0 eldrail_pass
vsense sense pass_drain 0
rstrap_drain pass_drain vout sky130_fd_pr__res_generic_m4 w=10 l=7.91
iload vout 0 dc 20m

* output shorted: 3.6 V across, the gate swept for 40 mA
vshort_supply short_supply 0 3.6
rshort_source short_supply short_vin sky130_fd_pr__res_generic_m4 w=10 l=6.51
vshort_gate short_gate 0 2
rshort_gate short_gate short_gate_in 10k
xshort short_vin short_gate_in short_drain short_sense 0 eldrail_pass
rshort_drain short_drain short_out sky130_fd_pr__res_generic_m4 w=10 l=7.91
vshort_out short_out 0 0
vshort_sense short_sense 0 0

.control
set num_threads=1
save supply vin_pass pass_drain vout i(vsense) i(vshort_out) i(vshort_sense)

op
let pass_drop_v = v(supply) - v(vout)
let source_strap_mv = (v(supply) - v(vin_pass))*1000
let drain_strap_mv = (v(pass_drain) - v(vout))*1000
let sense_share_20ma = i(vsense)/(20m - i(vsense))
echo "pass_drop_v = $&pass_drop_v"
echo "source_strap_mv = $&source_strap_mv"
echo "drain_strap_mv = $&drain_strap_mv"
echo "sense_share_20ma = $&sense_share_20ma"

* 10 mV steps: signoff's hspice mode solves each point of a dc sweep from scratch
dc vshort_gate 1 3.2 0.01
let short_pass = i(vshort_out)
let short_share = i(vshort_sense)/i(vshort_out)
meas dc short_gate_40ma when short_pass=40m fall=1
meas dc sense_share_40ma find short_share when short_pass=40m fall=1
echo "short_gate_40ma = $&short_gate_40ma"
echo "sense_share_40ma = $&sense_share_40ma"
.endc
.end
