* eldrail start into a shorted output, and the short's release
.include ../spice/eldrail.spice
.param vdd=3.6

* start 0 ramps the input from 0 to vdd in 10 us into the short, with en following it as a tie to
* the input would. start 1 holds the input at vdd from the operating point, and en rises from
* 1.8 V logic with a 1 us edge at 2 us
.param start=0
.param vin_first={start*vdd}
.param en_early={(1 - start)*0.2*vdd}
.param en_edge={start*1.8 + (1 - start)*0.3*vdd}
.param en_top={start*1.8 + (1 - start)*vdd}

vsup vsup 0 pwl(0 {vin_first} 10u {vdd})
rsup vsup vin 0.5
vref0 vref_src 0 1.2
rref vref_src vref 10k

ven en_src 0 pwl(0 0 2u {en_early} 3u {en_edge} 10u {en_top})
ren en_src en 1k
xdut vin vout vref en pgood 0 eldrail
* 20 mA at 1.8 V
rload vout 0 90

* short, 1 ohm from time zero
* released at 16 us: its conductance falls six decades in 1 us, as an analog switch driven with a 1 us edge
vshort short_log 0 pwl(0 0 16u 0 17u -6)
bshort vout 0 i = v(vout)*pow(10, v(short_log))

.control
set num_threads=1
save v(vout) i(vsup)
tran 20n 22u 0 20n

* current from the input while shorted
meas tran start_supply_min min i(vsup) from=0 to=16u
let start_peak_ma = -start_supply_min*1000
echo "start_peak_ma = $&start_peak_ma"
meas tran start_supply avg i(vsup) from=11u to=16u
let start_current_ma = -start_supply*1000
echo "start_current_ma = $&start_current_ma"

* release
meas tran start_release_peak_v max v(vout) from=16u to=22u
meas tran start_vout_final find v(vout) at=21.9u
.endc
.end
