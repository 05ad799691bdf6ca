* eldrail output discharge after en falls, with no load but 1 Mohm
.include ../spice/eldrail.spice
.param vdd=3.3

vsup vsup 0 {vdd}
rsup vsup vin 0.5
vref0 vref_src 0 1.2
rref vref_src vref 10k

* 1.8 V logic through 1 kohm, falling from 2 us with a 1 us edge
ven en_src 0 pwl(0 1.8 2u 1.8 3u 0)
ren en_src en 1k

xdut vin vout vref en pgood 0 eldrail
rload vout 0 1meg

.control
set num_threads=1
save v(vout) v(en_src)
tran 20n 23u 0 20n

* output 20 us after en crosses 0.9 V
meas tran en_fall when v(en_src)=0.9 fall=1
let read_at = en_fall + 20u
meas tran discharge_v find v(vout) at=$&read_at
meas tran vout_before find v(vout) at=2u

* time to 0.1 V, printed only where the output gets there
let discharge_t = 0
meas tran discharge_t when v(vout)=0.1 fall=1
if discharge_t gt 0
  let discharge_us = (discharge_t - en_fall)*1e6
  echo "discharge_us = $&discharge_us"
end
.endc
.end
