* eldrail_ea block testbench
.include ../spice/eldrail_ea.spice

.param vref_v=1.2 out_v=1.0 error_v=0.1 swing_v=0.35

* amplifier under test
vsupply supply 0 {vdd}
rsupply supply vin 1
ibias 0 ib 2u
vref ref 0 {vref_v}
rref ref inm 10k noisy=0
* every amplifier enabled, on at its input and off at vss
xamp vin 0 inp inm out casc ib vin 0 0 eldrail_ea
cout out 0 8p
ccasc casc casc_ref 3p
vcasc casc_ref 0 1.8

* operating point servo
* the servo loop crosses over near 1 mHz, so ac and noise runs from 1 Hz up see the open loop
bservo servo_error 0 v = {out_v} - v(out)
rservo servo_error servo_hold 1g
cservo servo_hold 0 1
bdrive drive 0 v = {vref_v} + 1000*v(servo_hold)
vstim drive stim dc 0 ac 1
* 50 kohm like the divider tap, noiseless so that the noise figure is the amplifier's own
rinp stim inp 50k noisy=0

* gain at the top of the swing, out = vin - 0.35 V
vsupply_top supply_top 0 {vdd}
rsupply_top supply_top vin_top 1
ibias_top 0 ib_top 2u
rref_top ref inm_top 10k noisy=0
xamp_top vin_top 0 inp_top inm_top out_top casc_top ib_top vin_top 0 0 eldrail_ea
cout_top out_top 0 8p
ccasc_top casc_top casc_ref 3p
bservo_top servo_error_top 0 v = {vdd - swing_v} - v(out_top)
rservo_top servo_error_top servo_hold_top 1g
cservo_top servo_hold_top 0 1
bdrive_top drive_top 0 v = {vref_v} + 1000*v(servo_hold_top)
vstim_top drive_top stim_top dc 0 ac 1
rinp_top stim_top inp_top 50k noisy=0

* gain at the bottom of the swing, out = 0.35 V
vsupply_bottom supply_bottom 0 {vdd}
rsupply_bottom supply_bottom vin_bottom 1
ibias_bottom 0 ib_bottom 2u
rref_bottom ref inm_bottom 10k noisy=0
xamp_bottom vin_bottom 0 inp_bottom inm_bottom out_bottom casc_bottom ib_bottom vin_bottom 0 0 eldrail_ea
cout_bottom out_bottom 0 8p
ccasc_bottom casc_bottom casc_ref 3p
bservo_bottom servo_error_bottom 0 v = {swing_v} - v(out_bottom)
rservo_bottom servo_error_bottom servo_hold_bottom 1g
cservo_bottom servo_hold_bottom 0 1
bdrive_bottom drive_bottom 0 v = {vref_v} + 1000*v(servo_hold_bottom)
vstim_bottom drive_bottom stim_bottom dc 0 ac 1
rinp_bottom stim_bottom inp_bottom 50k noisy=0

* short-circuit transconductance
vsupply_gm supply_gm 0 {vdd}
rsupply_gm supply_gm vin_gm 1
ibias_gm 0 ib_gm 2u
rref_gm ref inm_gm 10k noisy=0
rinp_gm stim inp_gm 50k noisy=0
xamp_gm vin_gm 0 inp_gm inm_gm out_gm casc_gm ib_gm vin_gm 0 0 eldrail_ea
vforce_gm out_gm 0 {out_v}
ccasc_gm casc_gm casc_ref 3p

* source current, inp 100 mV above inm
vsupply_source supply_source 0 {vdd}
rsupply_source supply_source vin_source 1
ibias_source 0 ib_source 2u
rref_source ref inm_source 10k noisy=0
vhigh high 0 {vref_v + error_v}
rinp_source high inp_source 50k noisy=0
xamp_source vin_source 0 inp_source inm_source out_source casc_source ib_source vin_source 0 0 eldrail_ea
vforce_source out_source 0 {out_v}
ccasc_source casc_source casc_ref 3p

* sink current, inp 100 mV below inm
vsupply_sink supply_sink 0 {vdd}
rsupply_sink supply_sink vin_sink 1
ibias_sink 0 ib_sink 2u
rref_sink ref inm_sink 10k noisy=0
vlow low 0 {vref_v - error_v}
rinp_sink low inp_sink 50k noisy=0
xamp_sink vin_sink 0 inp_sink inm_sink out_sink casc_sink ib_sink vin_sink 0 0 eldrail_ea
vforce_sink out_sink 0 {out_v}
ccasc_sink casc_sink casc_ref 3p

.control
set num_threads=1
save out inp inm out_top inp_top inm_top out_bottom inp_bottom inm_bottom inp_gm inm_gm vsupply#branch vforce_gm#branch vforce_source#branch vforce_sink#branch

tran 10n 4u
let offset = v(inp) - v(inm)
meas tran offset_v avg offset from=3u to=4u
meas tran out_level avg v(out) from=3u to=4u
meas tran out_top_level avg v(out_top) from=3u to=4u
meas tran out_bottom_level avg v(out_bottom) from=3u to=4u
meas tran supply_a avg vsupply#branch from=3u to=4u
meas tran source_a avg vforce_source#branch from=3u to=4u
meas tran sink_a avg vforce_sink#branch from=3u to=4u
let value = offset_v*1e3
set offset_mv = $&value
let value = -supply_a*1e6
set supply_ua = $&value
let value = source_a*1e6
set source_ua = $&value
let value = -sink_a*1e6
set sink_ua = $&value
set out_level = $&out_level
set out_top_level = $&out_top_level
set out_bottom_level = $&out_bottom_level

ac dec 20 1 1g
let gain = mag(v(out)/(v(inp) - v(inm)))
let gain_top = mag(v(out_top)/(v(inp_top) - v(inm_top)))
let gain_bottom = mag(v(out_bottom)/(v(inp_bottom) - v(inm_bottom)))
let transconductance = mag(i(vforce_gm)/(v(inp_gm) - v(inm_gm)))
meas ac gain_1hz find gain at=1
meas ac gain_top_1hz find gain_top at=1
meas ac gain_bottom_1hz find gain_bottom at=1
meas ac gm_1hz find transconductance at=1
let ugf = 0
meas ac ugf when gain=1
let value = 20*log10(gain_1hz)
set gain_db = $&value
let value = 20*log10(gain_top_1hz)
set gain_top_db = $&value
let value = 20*log10(gain_bottom_1hz)
set gain_bottom_db = $&value
let value = gm_1hz*1e6
set gm_us = $&value
set ugf_hz = $&ugf

* noise reports no data while the save list above is in force, so clear it first
delete all
noise v(out) vstim dec 20 10 100k
setplot noise2
let value = inoise_total*1e6
set noise_uvrms = $&value

echo "ea_gain_db = $gain_db"
echo "ea_gain_top_db = $gain_top_db"
echo "ea_gain_bottom_db = $gain_bottom_db"
echo "ea_ugf_hz = $ugf_hz"
echo "ea_gm_us = $gm_us"
echo "ea_noise_uvrms = $noise_uvrms"
echo "ea_offset_mv = $offset_mv"
echo "ea_source_ua = $source_ua"
echo "ea_sink_ua = $sink_ua"
echo "ea_supply_ua = $supply_ua"
echo "ea_out_v = $out_level"
echo "ea_out_top_v = $out_top_level"
echo "ea_out_bottom_v = $out_bottom_level"
.endc
.end
