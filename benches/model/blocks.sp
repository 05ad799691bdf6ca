* eldrail model bench, pass device, load capacitor and divider alone
.include @HEADER@
.include @NETLIST@

vpass_in pass_in 0 dc {vdd} ac 0
vpass_gate pass_gate 0 dc @LIGHT_GATE@ ac 1
vpass_out pass_out 0 dc 1.8 ac 0
* the sense finger's current leaves through the limit, not the output
vpass_sense pass_sense 0 dc 1.8
xpass pass_in pass_gate pass_out pass_sense 0 eldrail_pass

vcout cout 0 dc 1.8 ac 1
xcout cout 0 eldrail_cout

vdivider divider 0 1.8
xdivider divider 0 fb pg_rise pg_fall eldrail_divider

.control
set num_threads=1
set wr_singlescale

* pass device with 1.5, 0.6 and 0.3 V across it
alter vpass_in dc=3.3
dc vpass_gate 0.3 3.3 0.025
wrdata pass_saturation.txt -i(vpass_out)
alter vpass_in dc=2.4
dc vpass_gate 0.3 2.4 0.025
wrdata pass_middle.txt -i(vpass_out)
alter vpass_in dc=2.1
dc vpass_gate 0.3 2.1 0.025
wrdata pass_triode.txt -i(vpass_out)

* capacitances at 1 MHz, each from the gate current with one terminal driven
alter vpass_in dc=@VDD@
op
let divider_current = i(vdivider)
echo "divider_current = $&divider_current"
ac lin 1 1meg 1meg
let cout_current = imag(i(vcout))
echo "cout_current = $&cout_current"
let light_gate_current = imag(i(vpass_gate))
echo "light_gate_current = $&light_gate_current"
alter vpass_gate ac=0
alter vpass_in ac=1
ac lin 1 1meg 1meg
let light_source_current = imag(i(vpass_gate))
echo "light_source_current = $&light_source_current"
alter vpass_in ac=0
alter vpass_out ac=1
ac lin 1 1meg 1meg
let light_drain_current = imag(i(vpass_gate))
echo "light_drain_current = $&light_drain_current"
alter vpass_out ac=0
alter vpass_gate dc=@HEAVY_GATE@
alter vpass_gate ac=1
ac lin 1 1meg 1meg
let heavy_gate_current = imag(i(vpass_gate))
echo "heavy_gate_current = $&heavy_gate_current"
alter vpass_gate ac=0
alter vpass_in ac=1
ac lin 1 1meg 1meg
let heavy_source_current = imag(i(vpass_gate))
echo "heavy_source_current = $&heavy_source_current"
alter vpass_in ac=0
alter vpass_out ac=1
ac lin 1 1meg 1meg
let heavy_drain_current = imag(i(vpass_gate))
echo "heavy_drain_current = $&heavy_drain_current"
.endc
.end
