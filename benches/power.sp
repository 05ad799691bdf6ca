* eldrail power cycle with power-good
.include ../spice/eldrail.spice
.param vdd=3.3

* 0 to vdd in 10 us, hold, back to 0 in 10 us, and 2 us at zero
vsup vsup 0 pwl(0 0 10u {vdd} 60u {vdd} 70u 0)
rsup vsup vin 0.5
vref0 vref_src 0 1.2
rref vref_src vref 10k

* en tied to the supply, as an always-on user wires it
ren vsup en 1k
xdut vin vout vref en pgood 0 eldrail
* 20 mA at 1.8 V
rload vout 0 90

* the amplifier's bias nodes are xea.bias_fold in the schematic and xea_bias_fold in the flat
* extracted core. Each name gets 1e15 ohm to ground: the one that does not exist sits at 0 V, so
* the sum of the two reads the node that does
rkeep_fold xdut.xloop.xcore.xea.bias_fold 0 1e15
rkeep_fold_flat xdut.xloop.xcore.xea_bias_fold 0 1e15
rkeep_pcascode xdut.xloop.xcore.xea.bias_pcascode 0 1e15
rkeep_pcascode_flat xdut.xloop.xcore.xea_bias_pcascode 0 1e15

* step pacer on bench nodes
* ngspice has one maximum step for a whole transient. Three phases of a 7.2 MHz sine on 1 pF keep
* its truncation-error step between 16 and 20 ns wherever pace_window is 1 (up to 12 us and from
* 60 to 70 us), with breakpoints only at the windows' edges, and the 1 us maximum acts elsewhere.
* A 14.4 MHz term holds the step near 10 ns from 4.5 to 7 us, because at 16 to 20 ns the step
* sometimes jumps power-good's rising edge, and the rise then read up to 3.4 mV low
vpace_window pace_window 0 pwl(0 1 12u 1 12.1u 0 59.9u 0 60u 1 70u 1 70.1u 0)
vpace_fine pace_fine 0 pwl(0 0 4.4u 0 4.5u 1 7u 1 7.1u 0)
bpace1 pace1 0 v = v(pace_window)*sin(2*pi*7.2meg*time) + v(pace_fine)*sin(2*pi*14.4meg*time)
bpace2 pace2 0 v = v(pace_window)*sin(2*pi*7.2meg*time + 2*pi/3) + v(pace_fine)*sin(2*pi*14.4meg*time + 2*pi/3)
bpace3 pace3 0 v = v(pace_window)*sin(2*pi*7.2meg*time + 4*pi/3) + v(pace_fine)*sin(2*pi*14.4meg*time + 4*pi/3)
cpace1 pace1 0 1p
cpace2 pace2 0 1p
cpace3 pace3 0 1p

.control
set num_threads=1
save v(vout) v(pgood) v(xdut.xloop.gate) v(vin) v(xdut.xloop.vin_core) v(xdut.xloop.xcore.xea.bias_fold) v(xdut.xloop.xcore.xea_bias_fold) v(xdut.xloop.xcore.xea.bias_pcascode)
save v(xdut.xloop.xcore.xea_bias_pcascode)
* steps of at most 20 ns on the rise and the fall, from the pacer. At 50 ns the power-good rise read
* up to 5.1 mV high (1.7572 against 1.7521 V at the sf crossing) and trapezoidal ringing put a
* two-point spike on power-good during the power-down; at 100 ns more so, and gear integration moved
* the fall threshold by 11 mV
tran 20n 72u 0 1u

* power-up settling and overshoot, against the output at the end of the hold
meas tran vout_final find v(vout) at=59u
let settle_sig = v(vout)
let settle_final = vout_final
let settle_band = 0.018
let settle_from = 0
let settle_to = 59u
.include measure/settle.inc
echo "settle_us = $&settle_us"
meas tran vout_peak max v(vout) from=0 to=59u
let overshoot_mv = (vout_peak - vout_final)*1000
echo "overshoot_mv = $&overshoot_mv"

* power-good
let rises_sig = v(pgood)
let rises_level = 0.9
.include measure/rises.inc
echo "pg_rises = $&rises_count"
meas tran pg_rise_v find v(vout) when v(pgood)=0.9 rise=1
meas tran pg_fall_t when v(pgood)=0.9 fall=1 from=60u
meas tran pg_fall_v find v(vout) at=pg_fall_t
let vout_slope = deriv(v(vout))
meas tran pg_fall_slope find vout_slope at=pg_fall_t
let pg_fall_slope_v_per_us = pg_fall_slope*1e-6
echo "pg_fall_slope_v_per_us = $&pg_fall_slope_v_per_us"

* gate lag behind its held source-gate voltage, from the output first reaching regulation to the end of the ramp
meas tran gate_final find v(xdut.xloop.gate) at=59u
meas tran vin_final find v(vin) at=59u
meas tran vout_reached when v(vout)=1.782 rise=1
let gate_behind = v(vin) - (vin_final - gate_final) - v(xdut.xloop.gate)
meas tran gate_lag_v max gate_behind from=$&vout_reached to=10u
let gate_lag_mv = gate_lag_v*1000
echo "gate_lag_mv = $&gate_lag_mv"

* largest dip below 1.70 V once the output has first reached it
meas tran vout_1v70 when v(vout)=1.70 rise=1
meas tran vout_after_1v70 min v(vout) from=$&vout_1v70 to=59u
let dip_after_1v70_mv = (1.70 - vout_after_1v70)*1000
if dip_after_1v70_mv lt 0
  let dip_after_1v70_mv = 0
end
echo "dip_after_1v70_mv = $&dip_after_1v70_mv"

* folding-source bias, as its source-gate voltage, within 5% of its level at the end of the hold
let fold_node = v(xdut.xloop.xcore.xea.bias_fold) + v(xdut.xloop.xcore.xea_bias_fold)
let fold_bias = v(xdut.xloop.vin_core) - fold_node
meas tran fold_bias_final find fold_bias at=59u
let settle_sig = fold_bias
let settle_final = fold_bias_final
let settle_band = 0.05*fold_bias_final
let settle_from = 0
let settle_to = 59u
.include measure/settle.inc
let bias_fold_settle_us = settle_us
echo "bias_fold_settle_us = $&bias_fold_settle_us"

* pmos cascode bias, the same way
let pcascode_node = v(xdut.xloop.xcore.xea.bias_pcascode) + v(xdut.xloop.xcore.xea_bias_pcascode)
let pcascode_bias = v(xdut.xloop.vin_core) - pcascode_node
meas tran pcascode_bias_final find pcascode_bias at=59u
let settle_sig = pcascode_bias
let settle_final = pcascode_bias_final
let settle_band = 0.05*pcascode_bias_final
let settle_from = 0
let settle_to = 59u
.include measure/settle.inc
let bias_pcascode_settle_us = settle_us
echo "bias_pcascode_settle_us = $&bias_pcascode_settle_us"
.endc
.end
