* eldrail_enable thresholds, en ramped slowly up and down
.include ../spice/eldrail_enable.spice
.param vdd=3.3
.csparam vdd_c={vdd}

vsup vsup 0 {vdd}
rsup vsup vin 0.5

* up at 30 mV/us with holds at 1.8 V and at vdd, then down to 0 in 100 us
ven en_src 0 pwl(0 0 60u 1.8 70u 1.8 80u {vdd} 90u {vdd} 190u 0)
ren en_src en 1k

xenable vin 0 en on off gate vout 0 eldrail_enable

* loads
* the switches and wiring on on and off, the pass gate with its wiring, and the output
con on 0 120f
coff off 0 120f
cgate gate 0 7p
cout vout 0 100p
rload vout 0 1meg

.control
set num_threads=1
save v(en) v(on) i(ven)
tran 50n 190u 0 50n

let half = vdd_c/2
meas tran en_rise_v find v(en) when v(on)=$&half rise=1
meas tran en_fall_v find v(en) when v(on)=$&half fall=1

* current into en on each hold
meas tran logic_a avg i(ven) from=62u to=70u
meas tran top_a avg i(ven) from=82u to=90u
let en_logic_ua = abs(logic_a)*1e6
let en_top_ua = abs(top_a)*1e6
echo "en_logic_ua = $&en_logic_ua"
echo "en_top_ua = $&en_top_ua"
.endc
.end
