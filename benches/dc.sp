* eldrail output over input and load
.include ../spice/eldrail.spice
.param vdd=3.3

vsup vsup 0 {vdd}
rsup vsup vin 0.5
vref0 vref_src 0 1.2
rref vref_src vref 10k

xdut vin vout vref pgood 0 eldrail
iload vout 0 dc 100u

.control
set num_threads=1
save v(vout) v(xdut.xloop.gate) @m.xdut.xloop.xcore.xlimit_sense.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xloop.xcore.xlimit_sink.msky130_fd_pr__nfet_g5v0d10v5[id]
* input inner, load outer: 0.1, 10.05 and 20 mA
dc vsup 2.1 3.6 0.1 iload 100u 20m 9.95m
let vo = v(vout)
let vout_min_v = vecmin(vo)
let vout_max_v = vecmax(vo)
echo "vout_min_v = $&vout_min_v"
echo "vout_max_v = $&vout_max_v"
let light = vo[0,15]
let heavy = vo[32,47]
let drop = light - heavy
let load_reg_uv_per_ma = vecmax(drop)*1e6/19.9
echo "load_reg_uv_per_ma = $&load_reg_uv_per_ma"
let line_light = vo[15] - vo[0]
let line_heavy = vo[47] - vo[32]
let line_reg_mv = max(abs(line_light), abs(line_heavy))*1000
echo "line_reg_mv = $&line_reg_mv"
let vout_3v3_10ma = vo[28]
echo "vout_3v3_10ma = $&vout_3v3_10ma"
let gate = v(xdut.xloop.gate)
let gate_20ma_2v1 = gate[32]
echo "gate_20ma_2v1 = $&gate_20ma_2v1"

* gate clamp at 2.1 V, 20 to 60 mA
* the sink carries the whole sense current until the clamp acts and its limit after, so its
* largest current over the sweep is the limit
alter vsup dc = 2.1
dc iload 20m 60m 0.5m
let sense = abs(@m.xdut.xloop.xcore.xlimit_sense.msky130_fd_pr__pfet_g5v0d10v5[id])
let sink = abs(@m.xdut.xloop.xcore.xlimit_sink.msky130_fd_pr__nfet_g5v0d10v5[id])
let clamp_sense_ua = sense[0]*1e6
let clamp_limit_ua = vecmax(sink)*1e6
let clamp_headroom = vecmax(sink)/sense[0]
echo "clamp_sense_ua = $&clamp_sense_ua"
echo "clamp_limit_ua = $&clamp_limit_ua"
echo "clamp_headroom = $&clamp_headroom"
let limit_a = vecmax(sink)
meas dc clamp_onset when sense=$&limit_a rise=1
let clamp_onset_ma = clamp_onset*1000
echo "clamp_onset_ma = $&clamp_onset_ma"
let vo_clamp = v(vout)
let vout_30ma_2v1 = vo_clamp[20]
echo "vout_30ma_2v1 = $&vout_30ma_2v1"
.endc
.end
