* eldrail power-good block, divider and comparator over a power cycle and a fast output fall
.include ../spice/eldrail_divider.spice
.include ../spice/eldrail_pgood.spice

* test 0 is the power cycle, test 1 the fast fall with vin held at 1.8 V
.param test=0
.param ramp=10u hold=30u
.param vin_full={vdd}
.param vin_low={1.8*test} vin_high={1.8*test + vin_full*(1 - test)}

* vout follows vin - 0.2 up to 1.8 V in test 0, and falls from 1.8 to 1.5 V in 130 ns in test 1
.param t_up={2u*test + ramp*2/vdd*(1 - test)}
.param t_down={2.5u*test + (ramp + hold + ramp*(vdd - 2)/vdd)*(1 - test)}
.param t_low={2.63u*test + (ramp + hold + ramp*(vdd - 0.2)/vdd)*(1 - test)}
.param vout_start={1.8*test} vout_end={1.5*test}

* input capacitance of the error amplifier, measured on its inputs at 3.3 V
.param ea_input=1.5p

* supplies
vsupply supply 0 pwl(0 {vin_low} {ramp} {vin_high} {ramp + hold} {vin_high} {2*ramp + hold} {vin_low})
rsupply supply vin 1
vsense vin vin_pg 0
iib vin ib 1u
vout_source out_source 0 pwl(0 {vout_start} {t_up} 1.8 {t_down} 1.8 {t_low} {vout_end})
rout out_source vout 1
vref_source ref_source 0 1.2
rref ref_source vref 10k

xdivider vout 0 fb pg_rise pg_fall eldrail_divider
xpgood vin_pg 0 vref pg_rise pg_fall ib pgood eldrail_pgood

* loads
* the error amplifier's inputs hang on fb and vref
cfb fb 0 {ea_input}
cvref vref 0 {ea_input}
cpg_rise pg_rise 0 20f
cpg_fall pg_fall 0 20f
cpgood pgood 0 50f

.control
set num_threads=1
save v(vout) v(pgood) i(vsense)
tran 20n 60u 0 20n

* thresholds
meas tran pg_rise_v find v(vout) when v(pgood)=0.9 rise=1
meas tran pg_fall_v find v(vout) when v(pgood)=0.9 fall=1 td=40u

* upward crossings of 0.9 V over the whole run
let rises_sig = v(pgood)
let rises_level = 0.9
.include measure/rises.inc
let pg_rises = rises_count
echo "pg_rises = $&pg_rises"

* comparator supply at the hold
meas tran supply_mean avg i(vsense) from=30u to=40u
let pg_supply_ua = supply_mean*1e6
echo "pg_supply_ua = $&pg_supply_ua"

* fast fall
alterparam test=1
reset
save v(vout) v(pgood) v(pg_fall) v(vref)
tran 0.1n 3u 0 0.2n
meas tran out_crossing when v(vout)=1.62 fall=1
meas tran tap_crossing when v(pg_fall)=v(vref) fall=1
meas tran pgood_crossing when v(pgood)=0.9 fall=1
let pg_fall_delay_ns = (pgood_crossing - out_crossing)*1e9
let pg_compare_delay_ns = (pgood_crossing - tap_crossing)*1e9
echo "pg_fall_delay_ns = $&pg_fall_delay_ns"
echo "pg_compare_delay_ns = $&pg_compare_delay_ns"
.endc
.end
