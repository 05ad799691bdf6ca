* power-good block testbench: divider and comparator over a power cycle, then a fast output fall
.include ../spice/eldrail_divider.spice
.include ../spice/eldrail_pgood.spice

* test 0 is the power cycle, test 1 the fast fall with vin held at 1.8 V
.param test=0
.param ramp=10u hold=30u
.param vin_low={1.8*test} vin_high={1.8*test + vdd*(1-test)}

* vout follows min(1.8, vin - 0.2) in test 0, and falls 1.8 to 1.5 V in 130 ns in test 1
.param t1={2u*test + ramp*2/vdd*(1-test)}
.param t2={2.5u*test + (ramp + hold + ramp*(vdd - 2)/vdd)*(1-test)}
.param t3={2.63u*test + (ramp + hold + ramp*(vdd - 0.2)/vdd)*(1-test)}
.param v0={1.8*test} v3={1.5*test}

* supplies
vsupply supply 0 pwl(0 {vin_low} {ramp} {vin_high} {ramp + hold} {vin_high} {2*ramp + hold} {vin_low})
rsupply supply vin 1
vsense vin vin_pg 0
vout_source out_source 0 pwl(0 {v0} {t1} 1.8 {t2} 1.8 {t3} {v3})
rout out_source vout 1
vref_source ref_source 0 1.2
rref ref_source vref 10k
iib vin ib 1u

xdivider vout 0 fb pg_rise pg_fall eldrail_divider
xpgood vin_pg 0 vref pg_rise pg_fall ib pgood eldrail_pgood

* loads
* the error amplifier's input pair hangs on fb
cfb fb 0 1.5p
cpg_rise pg_rise 0 20f
cpg_fall pg_fall 0 20f
cvref vref 0 50f
cpgood pgood 0 50f

.control
set num_threads=1
save v(vout) v(pgood) i(vsense)
tran 20n 60u 0 20n

* thresholds
meas tran pg_rise_v find v(vout) when v(pgood)=0.9 rise=1
meas tran pg_fall_v find v(vout) when v(pgood)=0.9 fall=1 td=40u
echo "pg_rise_v = $&pg_rise_v"
echo "pg_fall_v = $&pg_fall_v"

* upward crossings of 0.9 V
let above = v(pgood) gt 0.9
let points = length(above)
let steps = above[1,points - 1] - above[0,points - 2]
let pg_rises = mean(steps gt 0.5)*(points - 1)
echo "pg_rises = $&pg_rises"

* supply at the hold
meas tran supply_a avg i(vsense) from=30u to=40u
let pg_supply_ua = supply_a*1e6
echo "pg_supply_ua = $&pg_supply_ua"

* fast fall
alterparam test=1
reset
save v(vout) v(pgood)
tran 0.1n 3u 0 0.2n
meas tran out_at when v(vout)=1.62 fall=1
meas tran pgood_at when v(pgood)=0.9 fall=1
let pg_fall_delay_ns = (pgood_at - out_at)*1e9
echo "pg_fall_delay_ns = $&pg_fall_delay_ns"
.endc
.end
