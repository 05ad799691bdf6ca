* eldrail current limit: where it starts to act on a regulated output
.include ../spice/eldrail.spice
.param vdd=3.6

vsup vsup 0 {vdd}
rsup vsup vin 0.5
vref0 vref_src 0 1.2
rref vref_src vref 10k

* en tied to the supply, as an always-on user wires it
ren vsup en 1k
xdut vin vout vref en pgood 0 eldrail
iload vout 0 dc 20m
rshort vout 0 1e12

* the kit's mismatch switch, on in the sampled runs
.csparam sampled={MC_MM_SWITCH}

.control
set num_threads=1
save v(vout) i(vsup)

* loads past the largest, 4 mA apart: signoff's hspice mode solves each point of a dc sweep from
* scratch. The sampled runs judge only the fall to 24 mA, so they stop there
if sampled = 0
  dc iload 20m 32m 4m
else
  dc iload 20m 24m 4m
end
meas dc vout_20ma find v(vout) at=20m
meas dc vout_24ma find v(vout) at=24m
let drop_24ma_pct = (vout_20ma - vout_24ma)/vout_20ma*100
echo "drop_24ma_pct = $&drop_24ma_pct"

* ground current at full load, the sense finger's share of the load included
meas dc supply_20ma find i(vsup) at=20m
let ground_20ma_ua = (-supply_20ma - 20m)*1e6
echo "ground_20ma_ua = $&ground_20ma_ua"

* onset, printed only where the output falls 1% inside the sweep
if sampled = 0
  let vout_edge = 0.99*vout_20ma
  let onset = 0
  meas dc onset when v(vout)=$&vout_edge fall=1
  if onset gt 0
    let limit_onset_ma = onset*1000
    echo "limit_onset_ma = $&limit_onset_ma"
  end
end
.endc
.end
