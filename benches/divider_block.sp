* eldrail_divider block testbench: tap ratios at dc
.include ../spice/eldrail_divider.spice

vout vout 0 1.8
xdivider vout 0 fb pg_rise pg_fall eldrail_divider
* the amplifier's input and the comparator's wiring
cfb fb 0 1.5p
cpg_rise pg_rise 0 20f
cpg_fall pg_fall 0 20f

.control
set num_threads=1
save vout fb pg_rise pg_fall
op
let fb_ratio = v(fb)/v(vout)
echo "fb_ratio = $&fb_ratio"

* output at which each tap meets the 1.2 V reference
let fb_output_v = 1.2/fb_ratio
let rise_output_v = 1.2*v(vout)/v(pg_rise)
let fall_output_v = 1.2*v(vout)/v(pg_fall)
echo "fb_output_v = $&fb_output_v"
echo "rise_output_v = $&rise_output_v"
echo "fall_output_v = $&fall_output_v"
.endc
.end
