* eldrail_bias start-up from an input ramp
.include ../spice/eldrail_bias.spice
.include ../spice/eldrail_enable.spice

* gear integration, because trapezoidal steps ring on the sense sources' currents
.options method=gear

.param ramp_us = 1
.csparam ramp_us = {ramp_us}

* input ramp and source resistance
vsrc src 0 pwl(0 0 {ramp_us*1u} {vdd})
rsrc src vin 10

xdut vin 0 ib_ea ib_fvf ib_pg ib_lim on off clear eldrail_bias

* enable with en tied to the input, and the loads of its lines in the regulator
ren src en 1k
xenable vin 0 en on off gate 0 clear eldrail_enable
cgate gate 0 5p
con on 0 120f
coff off 0 120f

* receiving diodes
vea ib_ea ea 0
vfvf ib_fvf fvf 0
vpg ib_pg pg 0
xload_ea ea ea 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_fvf fvf fvf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_pg pg pg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the limit's buffer tail, which sits near 0.3 V
vlim ib_lim 0 0.3

.control
set num_threads=1
save i(vsrc) i(vea) i(vfvf) i(vpg) i(vlim)
save @m.xdut.xmsp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id]

let ramp_end = ramp_us*1e-6
let stop = ramp_end + 40e-6
tran 20n $&stop 0 100n uic

* final currents
meas tran ea_final find i(vea) at=$&stop
meas tran fvf_final find i(vfvf) at=$&stop
meas tran pg_final find i(vpg) at=$&stop
meas tran lim_final find i(vlim) at=$&stop
meas tran supply_final find i(vsrc) at=$&stop
let startup = abs(@m.xdut.xmsp1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id])
meas tran startup_final find startup at=$&stop

* settling into the 5% band
* a level that is never crossed leaves its time at zero, so those two measures may fail
let upper = 1.05*ea_final
let lower = 0.95*ea_final
let upper_last = 0
let lower_last = 0
meas tran upper_last when i(vea)=$&upper cross=LAST
meas tran lower_last when i(vea)=$&lower cross=LAST
let last = (upper_last + lower_last + abs(upper_last - lower_last))/2 - ramp_end
let settle_us = (last + abs(last))/2*1e6
* a bias that never starts settles on a leakage current, so it counts as unsettled for the whole run
let started = ea_final gt 0.5e-6
let settle_us = started*settle_us + (1 - started)*40

let ib_ea_ua = ea_final*1e6
let ib_fvf_ua = fvf_final*1e6
let ib_pg_ua = pg_final*1e6
let ib_lim_ua = lim_final*1e6
let bias_supply_ua = -supply_final*1e6
let startup_ua = abs(startup_final)*1e6
echo "settle_us = $&settle_us"
echo "ib_ea_ua = $&ib_ea_ua"
echo "ib_fvf_ua = $&ib_fvf_ua"
echo "ib_pg_ua = $&ib_pg_ua"
echo "ib_lim_ua = $&ib_lim_ua"
echo "bias_supply_ua = $&bias_supply_ua"
echo "startup_ua = $&startup_ua"
.endc
.end
