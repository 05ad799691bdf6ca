* eldrail power-up with en held low, then input steps while it stays low
.include ../spice/eldrail.spice
.param vdd=3.6

* 0 to vdd in 10 us, down to 2.4 V at 20 us and back at 30 us with 1 us edges
vsup vsup 0 pwl(0 0 10u {vdd} 20u {vdd} 21u 2.4 30u 2.4 31u {vdd})
rsup vsup vin 0.5
vref0 vref_src 0 1.2
rref vref_src vref 10k

* en held low by 1.8 V logic through 1 kohm
ven en_src 0 0
ren en_src en 1k

xdut vin vout vref en pgood 0 eldrail
* 0.1 mA at 1.8 V, the lightest load, which any leakage through the pass device lifts most
rload vout 0 18k

.control
set num_threads=1
save v(vout) v(pgood) i(vsup)
tran 20n 40u 0 20n
meas tran off_vout_max_v max v(vout) from=0 to=40u
meas tran off_pg_max max v(pgood) from=0 to=40u
let off_pg_low = off_pg_max lt 0.9
echo "off_pg_low = $&off_pg_low"
meas tran off_supply_a avg i(vsup) from=38u to=40u
let off_supply_ua = -off_supply_a*1e6
echo "off_supply_ua = $&off_supply_ua"
.endc
.end
