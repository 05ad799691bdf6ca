* eldrail_bias start-up on en rising with the input already up
.include ../spice/eldrail_bias.spice
.include ../spice/eldrail_enable.spice

* gear integration, because trapezoidal steps ring on the sense sources' currents
.options method=gear

* the input ramps in 1 us with en low, en rises from 1.8 V logic at 20 us
vsrc src 0 pwl(0 0 1u {vdd})
rsrc src vin 10
ven en_src 0 pwl(0 0 20u 0 21u 1.8)
ren en_src en 1k

xdut vin 0 ib_ea ib_fvf ib_pg ib_lim on off clear eldrail_bias
xenable vin 0 en on off gate 0 clear eldrail_enable

* loads
* the pass gate, and the other blocks' switches and wiring on on and off
cgate gate 0 5p
con on 0 120f
coff off 0 120f
vea ib_ea ea 0
vfvf ib_fvf fvf 0
vpg ib_pg pg 0
xload_ea ea ea 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_fvf fvf fvf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_pg pg pg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vlim ib_lim 0 0.3

.control
set num_threads=1
save i(vsrc) i(vea) v(en_src) v(vin) v(xenable.release)
tran 20n 45u 0 100n uic

* input current with en low
meas tran shutdown_a avg i(vsrc) from=15u to=20u
let shutdown_ua = -shutdown_a*1e6
echo "shutdown_ua = $&shutdown_ua"
meas tran ea_shutdown avg i(vea) from=15u to=20u
let ib_ea_shutdown_ua = ea_shutdown*1e6
echo "ib_ea_shutdown_ua = $&ib_ea_shutdown_ua"

* settling into the 5% band, from en crossing 0.9 V
meas tran en_edge when v(en_src)=0.9 rise=1
meas tran ea_final find i(vea) at=45u
let upper = 1.05*ea_final
let lower = 0.95*ea_final
let upper_last = 0
let lower_last = 0
meas tran upper_last when i(vea)=$&upper cross=LAST
meas tran lower_last when i(vea)=$&lower cross=LAST
let last = (upper_last + lower_last + abs(upper_last - lower_last))/2 - en_edge
let settle_us = (last + abs(last))/2*1e6
* a bias that never starts settles on a leakage current, so it counts as unsettled for the whole run
let started = ea_final gt 0.5e-6
let enable_settle_us = started*settle_us + (1 - started)*25
echo "enable_settle_us = $&enable_settle_us"
let ib_ea_ua = ea_final*1e6
echo "ib_ea_ua = $&ib_ea_ua"

* the pass gate's hold lets go once release is within 1 V of the input
meas tran vin_final find v(vin) at=45u
let release_level = vin_final - 1
meas tran release_t when v(xenable.release)=$&release_level rise=1 from=20u
let release_us = (release_t - en_edge)*1e6
echo "release_us = $&release_us"
.endc
.end
