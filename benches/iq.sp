* eldrail ground current at light load
.include ../spice/eldrail.spice
.param vdd=3.3

vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vin 0.5
vref0 vref_src 0 1.2
rref vref_src vref 10k

* en tied to the supply, as an always-on user wires it
ren vsup en 1k
xdut vin vout vref en pgood 0 eldrail
* 0.1 mA at 1.8 V
rload vout 0 18k

.control
set num_threads=1
save v(vout) i(vsup)
* x and the hold have settled long before the window at 190 to 200 us, where steps of up to
* 500 ns read the same current as 100 ns
tran 50n 200u 0 500n
meas tran supply_a avg i(vsup) from=190u to=200u
meas tran vout_avg avg v(vout) from=190u to=200u
let ground_ua = (-supply_a - vout_avg/18k)*1e6
echo "ground_ua = $&ground_ua"
.endc
.end
