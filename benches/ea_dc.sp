* eldrail_ea at dc: input offset and the slew boost's onsets, short enough for mismatch samples
.include ../spice/eldrail_ea.spice

.param vref_v=1.2 out_v=1.0

* offset: a high-gain servo sets inp so that out sits at 1.0 V; at dc the servo's capacitor is
* open, so the operating point solves the loop at once
vsupply supply 0 {vdd}
rsupply supply vin 1
ibias 0 ib 2u
vref ref 0 {vref_v}
rref ref inm 10k
* every amplifier enabled, on at its input and off at vss
xamp vin 0 inp inm out casc ib vin 0 0 eldrail_ea
bdrive drive 0 v = {vref_v} + 1000*({out_v} - v(out))
rinp drive inp 50k

* source side: out held at 1.0 V, inp swept above inm
vsupply_source supply_source 0 {vdd}
rsupply_source supply_source vin_source 1
ibias_source 0 ib_source 2u
rref_source ref inm_source 10k
vhigh high 0 {vref_v}
rinp_source high inp_source 50k
xamp_source vin_source 0 inp_source inm_source out_source casc_source ib_source vin_source 0 0 eldrail_ea
vforce_source out_source 0 {out_v}

* sink side: out held at 1.0 V, inp swept below inm
vsupply_sink supply_sink 0 {vdd}
rsupply_sink supply_sink vin_sink 1
ibias_sink 0 ib_sink 2u
rref_sink ref inm_sink 10k
vlow low 0 {vref_v}
rinp_sink low inp_sink 50k
xamp_sink vin_sink 0 inp_sink inm_sink out_sink casc_sink ib_sink vin_sink 0 0 eldrail_ea
vforce_sink out_sink 0 {out_v}

* the plain Newton start that ngspice tries before gmin stepping fails at most points of the
* sweeps below, so it is skipped
.options noopiter

.control
set num_threads=1
op
let offset_mv = (v(inp) - v(inm))*1e3
let out_v = v(out)
echo "ea_offset_mv = $&offset_mv"
echo "ea_dc_out_v = $&out_v"

* slew boost onset: the input error at which each boost mirror passes 1 uA into out. 10 mV steps:
* signoff's hspice mode solves each point of a dc sweep from scratch
save inp_source inm_source inp_sink inm_sink @m.xamp_source.xsource_up.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xamp_sink.xsink_out.msky130_fd_pr__nfet_g5v0d10v5[id]
dc vhigh 1.25 1.45 10m
let boost_up = abs(@m.xamp_source.xsource_up.msky130_fd_pr__pfet_g5v0d10v5[id])
let error_up = v(inp_source) - v(inm_source)
meas dc boost_up_error find error_up when boost_up=1u rise=1
let boost_up_onset_mv = boost_up_error*1e3
echo "boost_up_onset_mv = $&boost_up_onset_mv"
dc vlow 1.15 0.95 -10m
let boost_down = abs(@m.xamp_sink.xsink_out.msky130_fd_pr__nfet_g5v0d10v5[id])
let error_down = v(inm_sink) - v(inp_sink)
meas dc boost_down_error find error_down when boost_down=1u rise=1
let boost_down_onset_mv = boost_down_error*1e3
echo "boost_down_onset_mv = $&boost_down_onset_mv"
.endc
.end
