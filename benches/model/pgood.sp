* eldrail model bench, divider and comparator on slow output ramps and a fast fall
.include @HEADER@
.include @NETLIST@

* test 0 is the slow rise, 1 the slow fall and 2 the fast fall
.param test=0
.param vin_top={vdd}
.param supply={test == 0 ? vin_top : test == 1 ? 1.75 : 1.8}
.param vout_start={test == 0 ? 1.69 : test == 1 ? 1.655 : 1.8}
.param vout_end={test == 0 ? 1.765 : test == 1 ? 1.585 : 1.5}
.param t_start={test == 2 ? 2u : 1u}
.param t_end={test == 2 ? 2.13u : 1u + abs(vout_end - vout_start)/2e3}

vsupply vin 0 {supply}
iib vin ib 1u
vout_source out_source 0 pwl(0 {test == 0 ? 1.55 : 1.8} {t_start} {vout_start} {t_end} {vout_end})
rout out_source vout 1
vref_source ref_source 0 1.2
rref ref_source vref 10k

xdivider vout 0 fb pg_rise pg_fall eldrail_divider
xpgood vin 0 vref pg_rise pg_fall ib pgood eldrail_pgood

* the error amplifier's inputs and the wiring
cfb fb 0 1.5p
cvref vref 0 1.5p
cpg_rise pg_rise 0 20f
cpg_fall pg_fall 0 20f
cpgood pgood 0 50f

.control
set num_threads=1
save v(vout) v(pgood)
tran 20n 40u 0 50n
meas tran pg_rise_v find v(vout) when v(pgood)=0.9 rise=1
alterparam test=1
reset
save v(vout) v(pgood)
tran 20n 38u 0 50n
meas tran pg_fall_v find v(vout) when v(pgood)=0.9 fall=1
alterparam test=2
reset
save v(vout) v(pgood)
tran 0.1n 3u 0 0.2n
meas tran out_crossing when v(vout)=1.62 fall=1
meas tran pgood_crossing when v(pgood)=0.9 fall=1
let pg_delay_ns = (pgood_crossing - out_crossing)*1e9
echo "pg_delay_ns = $&pg_delay_ns"
.endc
.end
