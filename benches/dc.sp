* eldrail output over input and load
.include ../spice/eldrail.spice
.param vdd=3.3

vsup vsup 0 {vdd}
rsup vsup vin 0.5
vref0 vref_src 0 1.2
rref vref_src vref 10k

* en tied to the supply, as an always-on user wires it
ren vsup en 1k
xdut vin vout vref en pgood 0 eldrail
iload vout 0 dc 100u

* signoff runs ngspice in its hspice mode, where a dc sweep solves every point from scratch with
* gmin stepping (about 2 s a point on the extracted core), so the grid is coarse: both loads at
* both ends and the middle of the input range. The 48-point grid that it replaced read the same
* extremes and regulation figures (slow, extracted core). Larger iteration limits only made each
* point slower. The plain Newton start that ngspice tries before gmin stepping never converges
* here, so it is skipped: the same points in 12% fewer iterations
.options noopiter

* the kit's mismatch switch, on in the sampled runs
.csparam sampled={MC_MM_SWITCH}

.control
set num_threads=1
save v(vout) v(xdut.xloop.gate)
* input inner, 2.1, 2.85 and 3.6 V; load outer, 0.1 and 20 mA. The output rises with the input and
* falls with the load at every corner, the middle input 0.35 to 0.5 mV inside both ends (slow,
* typical and fast), so the sampled runs, which judge only the lowest and highest output, take the
* four corners of the grid
if sampled = 0
  dc vsup 2.1 3.6 0.75 iload 100u 20m 19.9m
else
  dc vsup 2.1 3.6 1.5 iload 100u 20m 19.9m
end
let vo = v(vout)
let vout_min_v = vecmin(vo)
let vout_max_v = vecmax(vo)
echo "vout_min_v = $&vout_min_v"
echo "vout_max_v = $&vout_max_v"
if sampled = 0
  let light = vo[0,2]
  let heavy = vo[3,5]
  let drop = light - heavy
  let load_reg_uv_per_ma = vecmax(drop)*1e6/19.9
  echo "load_reg_uv_per_ma = $&load_reg_uv_per_ma"
  let line_light = vo[2] - vo[0]
  let line_heavy = vo[5] - vo[3]
  let line_reg_mv = max(abs(line_light), abs(line_heavy))*1000
  echo "line_reg_mv = $&line_reg_mv"
  let vout_3v6_20ma = vo[5]
  echo "vout_3v6_20ma = $&vout_3v6_20ma"
  let gate = v(xdut.xloop.gate)
  let gate_20ma_2v1 = gate[3]
  echo "gate_20ma_2v1 = $&gate_20ma_2v1"
end
.endc
.end
