# Eldrail

Eldrail is a capacitor-free 1.8 V low-dropout regulator for the analog rail of an image sensor's
column readout, on SKY130. It delivers 0.1 to 20 mA from a 2.1 to 3.6 V input over -40 to 85 C into
its own 100 pF MIM load, takes its 1.2 V reference through 10 kohm from outside, and reports
power-good. A logic input en shuts it down to under 0.1 uA and discharges the output. Its main figure is output noise. It is built around a gate-coupled flipped voltage
follower (GC-FVF): the FVF transistor M5 senses the output, and C1 couples its drain x onto the
pass gate, so a fast local path acts on the gate within the error amplifier's own loop.

Every block is a hand-written ngspice subcircuit on g5v0d10v5 devices, res_high_po and
cap_mim_m3_1. The core (amplifier, FVF stage, C1, Cc and Cm), the pass device, the load capacitor
and the divider are drawn. The bias, the current limit, the power-good comparator and the enable
are still schematics. A current limit holds the output current near 45 mA into a short. A real-number
SystemVerilog model (`model/eldrail.sv`) runs in Icarus and Verilator for chip-level simulation.
The datasheet is `doc/datasheet.rst`.

## Block diagram

```
 vin ──┬──────────────┬─────────────────────────────────┬───────────┐
       │              │                                 │           │ source
  eldrail_bias   ╔════╧═══ eldrail_core (drawn) ════════╧═╗  ╔═ eldrail_pass (drawn) ═╗
  beta multiplier║ eldrail_ea ── out ─────────┬── gate ════╬══╬▶ 100 fingers, drain ───╬──┬── vout
  + start-up ─ib▶║  casc ── Cc ── vout   C1 ──┘  Cm ── vout║  ║  sense finger ─┐       ║  │
       │         ║ eldrail_fvf ── x (M5, M24, servo)       ║  ╚════════════════╪═══════╝  │
 vref ─┼─ 10k ──▶║ gate clamp, start-up pull-downs         ║   eldrail_limit ◀─┘ sense    │
 (bench)         ╚════ fb ▲ ═══════════════════════════════╝   trip from vref, pull ─▶ gate
       │                  │  ╔═ eldrail_divider (drawn) ═╗                               │
       │                  └──╢ fb   pg_rise   pg_fall    ╟◀── vout (Cff to fb) ──────────┤
       │                     ╚═══════╤════════╤══════════╝   ╔═ eldrail_cout (drawn) ═╗   │
       └─ eldrail_pgood ◀────────────┴────────┘               ║ 100 pF mim array       ╟◀──┘
            └── pgood                                         ╚════════════════════════╝

 en ── eldrail_enable ── on, off ──▶ bias, core, limit;  gate held at vin, vout discharged
```

Double frames mark the drawn blocks, each extracted from its own layout script in `layout/`. The
bias, the limit and the comparator are schematics, and the top level `spice/eldrail.spice` joins
the blocks with estimated wire loads and with the pass device's straps as lumped resistors computed
from its drawing.

| block | file | ports | contents | drawn, area |
|---|---|---|---|---|
| eldrail | `spice/eldrail.spice` | vin vout vref en pgood vss | top level with wire loads and the pass device's straps; `eldrail_open` brings out the pass drain and the limit's sense line for loop breaks | no |
| eldrail_bias | `spice/eldrail_bias.spice` | vin vss ib_ea ib_fvf ib_pg ib_lim on off | beta multiplier on res_high_po with start-up, 2, 1 and 1 uA out and a 1 uA sink for the limit's buffer | no |
| eldrail_core | `spice/eldrail_core.spice` | vin vss vref fb vout gate ib_ea ib_fvf on off | amplifier, FVF stage, C1 (0.7 pF), Cc (6 pF), Cm (1.7 pF) and the gate clamp | `layout/eldrail_core.py`, 157,809 um2 |
| eldrail_ea | `spice/eldrail_ea.spice` | vin vss inp inm out casc ib on off | nmos-input folded cascode with a slew-boost pair, start-up pull-downs and the shutdown switches of its bias lines | within the core |
| eldrail_fvf | `spice/eldrail_fvf.spice` | vout vss x ib | M5 with a replica gate held to vss, M24 and the x servo | within the core |
| eldrail_pass | `spice/eldrail_pass.spice` | vin gate vout sense vss | 100 fingers of 30/0.5 um pfet and one sense finger of the same size | `layout/eldrail_pass.py`, 3,856 um2 |
| eldrail_limit | `spice/eldrail_limit.spice` | vin vss vref vout sense pull tail on | buffer putting vref across 1 Mohm, cascode holding the sense drain at vout, trip comparison and the excess mirrored into the gate | no |
| eldrail_divider | `spice/eldrail_divider.spice` | vout vss fb pg_rise pg_fall | 108 res_high_po units of w=1.41 tapped at unit 72 (fb), 75.5 (pg_rise) and 79.5 (pg_fall), 3 pF feedforward to fb in two units | `layout/eldrail_divider.py`, 7,409 um2 |
| eldrail_pgood | `spice/eldrail_pgood.spice` | vin vss vref pg_rise pg_fall ib pgood | comparator with tap-selected hysteresis, push-pull output | no |
| eldrail_cout | `spice/eldrail_cout.spice` | vout vss | 56 units of 29.72 um cap_mim_m3_1, 100 pF | `layout/eldrail_cout.py`, 65,793 um2 |
| eldrail_enable | `spice/eldrail_enable.spice` | vin vss en on off gate vout | en input stage, vin-domain inverters, the delayed hold of the pass gate and the output discharge | no |

## Results

The figures are from the results run: `.ci/run` on a clean clone of commit 73266e1 with an empty
HOME, on 2026-12-21, which ran `make model`, `signoff run` on `signoff/eldrail.toml` on seven cores
and the four drawn blocks' configurations one after another beside it on the eighth, and the
tests. The whole of `.ci/run` took 18 min 2 s of wall time on 8 cores and 108.8 CPU-minutes (user
and system), 17 min 12 s of it in the sign-off. It ended in SIGNOFF OPEN for the regulator, with
only pgood_fall_delay, ea_source and ea_sink open, and SIGNOFF PASS for eldrail_core, eldrail_pass,
eldrail_cout and eldrail_divider. The run before it, on commit 433f6e2, took 18 min 15 s and 112.7
CPU-minutes and failed two rows (`doc/design_notes.rst`, "Current limit armed before its reference
at power-up"). A later `.ci/run` on commit 88935b7, which changed documents, the model's typical
parameters, a test and the layout scripts' shared constants, gave the same verdicts and figures in
16 min 17 s and 99.2 CPU-minutes.
The corners are typical (tt, 3.3 V, 27 C), slow (ss, 2.1 V, -40 C, high R and C) and fast (ff,
3.6 V, 85 C, low R and C); a row's `at` overrides the supply or the temperature. Rows with mismatch
use 30 fixed-seed samples and give mean and 3 sigma, unless they say otherwise.

The table gives each row's worst figure. The datasheet, `doc/datasheet.rst`, gives every row with
its minimum, typical and maximum over the corners from the same run, the model's figures beside the
transistors' at each corner, and the typical curves.

The source column says what was simulated. "Extracted blocks" is the whole regulator with
`eldrail_core`, `eldrail_pass`, `eldrail_cout` and `eldrail_divider` each extracted from its layout
(capacitance only), the bias, the limit and the comparator as schematics, the wire loads between
blocks estimated in `spice/eldrail.spice`, and the pass device's straps as lumped resistors.
signoff's own table calls these rows "on the schematic", because three blocks have no layout; the
netlist of each such run (`cells.spice` in its run folder) holds Magic's extraction of the four
drawn blocks. "Schematic, block alone" is a bench of one block: the amplifier (ea_block, ea_dc),
the divider with the comparator (pgood_block) or the bias (bias_start). "Model and extracted
blocks" is the model bench, which compares the real-number model with the whole regulator.

| row | limit | worst | at | source | status |
|---|---|---|---|---|---|
| vout_low | 1.764 to 1.836 V | 1.8122 V | fast, mean ± 3 sigma of 30 samples | extracted blocks | met |
| vout_high | 1.764 to 1.836 V | 1.8136 V | typical, mean ± 3 sigma of 30 samples | extracted blocks | met |
| load_regulation (stretch) | 50 uV/mA or less | 25.021 uV/mA | fast | extracted blocks | met |
| phase_margin_light | 45 deg or more | 55.985 deg | fast | extracted blocks | met |
| phase_margin_heavy | 45 deg or more | 76.559 deg | fast | extracted blocks | met |
| gain_margin_light | 10 dB or more | 45.911 dB | fast | extracted blocks | met |
| gain_margin_heavy | 10 dB or more | 44.786 dB | slow | extracted blocks | met |
| load_step_undershoot | 200 mV or less | 107.42 mV | fast | extracted blocks | met |
| load_step_overshoot | 200 mV or less | 110.58 mV | fast | extracted blocks | met |
| load_step_settling_up | 3 us or less | 1.0301 us | slow | extracted blocks | met |
| load_step_settling_down | 3 us or less | 1.2062 us | slow | extracted blocks | met |
| output_noise | 80 uVrms or less | 30.345 uVrms | fast | extracted blocks | met |
| output_noise_stretch (stretch) | 45 uVrms or less | 30.345 uVrms | fast | extracted blocks | met |
| psrr_dc | 50 dB or more | 60.21 dB | slow vdd=2.4 | extracted blocks | met |
| psrr_100k | 26 dB or more | 30.544 dB | slow vdd=2.4 | extracted blocks | met |
| powerup_settling | 50 us or less | 6.6853 us | typical vdd=3.3 | extracted blocks | met |
| powerup_overshoot | 90 mV or less | 68.156 mV | fast vdd=3.3 | extracted blocks | met |
| pgood_rises_once | exactly 1 | 1 | typical vdd=3.3 | extracted blocks | met |
| pgood_rise_threshold | 1.7 to 1.755 V | 1.7377 V | slow vdd=3.3 | extracted blocks | met |
| pgood_fall_threshold | 1.595 to 1.645 V | 1.6089 V | fast vdd=3.3, mean ± 3 sigma of 30 samples | extracted blocks | met |
| ground_current | 120 uA or less | 113.94 uA | typical vdd=3.3 | extracted blocks | met |
| regulates_typical | 1.764 to 1.836 V | 1.8009 V | typical | extracted blocks | met |
| regulates | 1.764 to 1.836 V | 1.8012 V | fast | extracted blocks | met |
| bias_startup | 10 us or less | 1.1619 us | slow ramp_us=1 | schematic, block alone | met |
| model_undershoot_agreement | 20 mV or less | 4.0853 mV | fast | model and extracted blocks | met |
| load_margin | 24 mA or more | 27.748 mA | slow | extracted blocks | met |
| servo_phase_margin | 45 deg or more | 109.22 deg | slow | extracted blocks | met |
| phase_margin_light_design | 52 deg or more | 55.985 deg | fast | extracted blocks | met |
| phase_margin_light_mismatch | 50 deg or more | 55.309 deg | typical, mean ± 3 sigma of 30 samples | extracted blocks | met |
| load_step_rebound_up | 200 mV or less | 0 mV | typical | extracted blocks | met |
| load_step_rebound_down | 200 mV or less | 16.631 mV | fast | extracted blocks | met |
| startup_step_up | 200 mV or less | 106.46 mV | fast | extracted blocks | met |
| startup_step_down | 200 mV or less | 109.12 mV | fast | extracted blocks | met |
| restart_overshoot | 90 mV or less | 66.069 mV | fast vdd=3.3 | extracted blocks | met |
| restart_pgood_rises_twice | exactly 2 | 2 | typical vdd=3.3 | extracted blocks | met |
| pgood_fall_delay | 10 ns or less | 28.765 ns | fast | schematic, block alone | **open** |
| pgood_rise_static | 1.7 to 1.755 V | 1.7134 V | fast | schematic, block alone | met |
| pgood_fall_static | 1.595 to 1.645 V | 1.6313 V | slow | schematic, block alone | met |
| pgood_rise_threshold_mismatch | 1.7 to 1.755 V | 1.7453 V | slow vdd=3.3, mean ± 3 sigma of 30 samples | extracted blocks | met |
| pgood_fall_centred | 1.616 to 1.624 V | 1.6182 V | fast vdd=3.3, mean of 30 samples | extracted blocks | met |
| ea_gain | 60 dB or more | 65.242 dB | slow | schematic, block alone | met |
| ea_gain_top | 50 dB or more | 50.652 dB | fast | schematic, block alone | met |
| ea_gain_bottom | 50 dB or more | 51.718 dB | fast | schematic, block alone | met |
| ea_noise | 35 uVrms or less | 20.788 uVrms | fast | schematic, block alone | met |
| ea_offset | -9 to 9 mV | 8.3526 mV | typical, mean ± 3 sigma of 30 samples | schematic, block alone | met |
| boost_up_onset | 50 to 250 mV | 55.377 mV | typical, mean ± 3 sigma of 30 samples | schematic, block alone | met |
| boost_down_onset | 50 to 250 mV | 66.548 mV | typical, mean ± 3 sigma of 30 samples | schematic, block alone | met |
| ea_source | 20 uA or more | 9.7111 uA | fast | schematic, block alone | **open** |
| ea_sink | 20 uA or more | 9.6664 uA | fast | schematic, block alone | **open** |
| limit_clear_of_load | 1 % or less | 0.0015547 % | slow temp=85 vdd=3.6 | extracted blocks | met |
| limit_clear_of_load_mismatch | 1 % or less | 0.0014418 % | slow vdd=3.6, worst of 30 samples | extracted blocks | met |
| short_current | 30 to 60 mA | 47.699 mA | fast vdd=3.6 | extracted blocks | met |
| short_release_peak | 1.89 V or less | 1.8442 V | fast vdd=3.6 | extracted blocks | met |
| short_release_settling | 10 us or less | 0.75264 us | slow vdd=3.6 | extracted blocks | met |
| short_pgood_low | exactly 1 | 1 | typical vdd=3.6 | extracted blocks | met |
| short_pgood_rises_once | exactly 1 | 1 | typical vdd=3.6 | extracted blocks | met |
| limit_margin_short | 45 deg or more | 66.482 deg | typical vdd=3.6 | extracted blocks | met |
| limit_margin_overload | 45 deg or more | 108.38 deg | fast vdd=3.6 | extracted blocks | met |
| model_simulator_agreement | 1 mV or less | 0 mV | typical | model and extracted blocks | met |

The rows after the first 25 are the project's own: the load margin at 2.1 V, the x servo's margin,
the light-load margin held to 52 deg and to 50 deg at 3 sigma, the rebound of either sign after
each load edge, load steps 50 us after power-up, the restart, the comparator's delay and static
thresholds, the 30-sample rise and the centred fall, the amplifier alone, the current limit, and the
model's agreement between its two simulators. The open rows are listed in `signoff/pending`, each
with three records of attempts in its `out_of_reach` (`doc/attempts/`), and the results run notes
each as unmet and recorded as out of reach.

Compared with the results run of commit bfcbf54 (core alone extracted), the core's new capacitors
raised the light-load margin from 47.2 to 56.0 deg and the heavy-load margin from 62.9 to 76.6 deg
at their worst, and lowered the light-load gain margin from 50.4 to 45.9 dB. The fall of power-good
moved 11 mV up, to the middle of its window, and the ground current rose from 109.6 to 113.9 uA
with the limit's buffer and reference. Every other row of the specification moved by 7 mV,
1.2 dB or 0.08 us at most.

`make crossings` ran each block's shortest bench at the six crossings of the ranges on commit
bfcbf54 (`doc/crossings.rst`), before the current limit, the drawn pass device, load capacitor
and divider and the capacitor changes of the core. It has not been run since.

Three planted circuit faults and two layout faults, patches under `tests/faults/` that signoff applies
to a copy, must each fail a check in every run. `startup_on_ngate.patch` moves the bias start-up
pull-down onto the wrong gate line, and bias_startup catches it (40 us in the results run).
`divider_port_order.patch` instances the divider with its fb and pg_rise ports swapped, so the
loop regulates the output near 1.72 V, and regulates_typical catches it (1.7175 V in the results
run, against 1.764 V). With the same patch on a copy of commit bfcbf54 the model bench at typical
read 1.7166 V for the transistors and 1.7174 V for the model at 2.1 V and 20 mA, and the model's
testbench failed four of its checks. `discharge_polarity.patch` puts the output discharge switch on
on instead of off, so it loads the output while the regulator runs and stays open with en low, and
the discharge row catches it (0.668 V 20 us after en falls at typical with 1 Mohm, against 0.1 V,
`signoff sim` on a copy of 3b4c1d7 with the patch). `input_gate_via.patch` leaves out a via of the core's input
pair, and `divider_fb_tap.patch` moves the divider's fb tap up by one unit in its layout script;
LVS catches both.

## Processor time of the sign-off

Nearly all of `.ci/run`'s processor time is the regulator's `signoff run`, which takes every core
but one, while the drawn blocks' configurations run one after another on the last core (on two
cores or fewer the regulator takes them all). Each bench run is one thread (the model bench runs
ngspice, Icarus and Verilator one after another), so a bench costs its runs times the time of one
run. `make bench_times` prints the runs and processor time of each bench of the last sign-off
from its run folders in `build/signoff/eldrail` (`sweeps/bench_times.py`). It takes each run's time
from the creation of its log, which signoff opens as it launches the run, to the log's last
write, so it must read the run folders in place: a copy keeps no run's times, and the script
stops on one.

The table below was not made from a results run. Each bench was run alone with `signoff sim`
at every corner and `at` value of its rows, with `--samples 0` and `-j 1`, on the extracted
blocks, on this 8-core machine while other simulations shared it (load average about 4). The
before columns are commit d11fab0 and the now columns commit 81db9db. A bench's minutes are its
runs in a sign-off times one run at its slowest corner, so they bound it from above, and the sum
is about 1.8 times the 99.2 CPU-minutes that the whole `.ci/run` of 88935b7 took. Single runs moved
by up to 50% with the machine's load, so for dc, stability and ea_dc the time now is the time
before scaled by ngspice's iteration counts (rusage, the run at the slowest corner rerun by hand
both ways).

| bench | runs in a sign-off | one run before (s) | CPU-min before | share before | one run now (s) | CPU-min now | share now |
|---|---|---|---|---|---|---|---|
| power | 93 (3 corners, 30 samples at each) | 42.5 | 65.9 | 37.4% | 42.5 | 65.9 | 42.6% |
| dc | 93 (3 corners, 30 samples at each) | 20.9 | 32.4 | 18.4% | 18.4 | 28.4 | 18.4% |
| stability | 33 (3 corners, 30 samples at typical) | 22.4 | 12.3 | 7.0% | 20.0 | 11.0 | 7.1% |
| load_margin | 3 | 242.7 | 12.1 | 6.9% | 22.0 | 1.1 | 0.7% |
| limit | 36 (3 corners at two temperatures, 30 samples at slow) | 17.5 | 10.5 | 6.0% | 17.5 | 10.5 | 6.8% |
| model | 3 | 132.7 | 6.6 | 3.8% | 132.7 | 6.6 | 4.3% |
| short | 3 | 127.1 | 6.4 | 3.6% | 127.1 | 6.4 | 4.1% |
| ea_dc | 30 to 33 (30 samples at typical) | 11.4 | 6.3 | 3.6% | 9.2 | 5.1 | 3.3% |
| load_step | 3 | 112.0 | 5.6 | 3.2% | 112.0 | 5.6 | 3.6% |
| startup_step | 3 | 110.6 | 5.5 | 3.1% | 110.6 | 5.5 | 3.6% |
| function | 4 (one for the divider fault) | 71.5 | 4.8 | 2.7% | 16.9 | 1.1 | 0.7% |
| power_cycle | 3 | 90.5 | 4.5 | 2.6% | 90.5 | 4.5 | 2.9% |
| pgood_block | 3 | 24.2 | 1.2 | 0.7% | 24.2 | 1.2 | 0.8% |
| bias_start | 12 (two ramps, six for the start-up fault) | 3.9 | 0.8 | 0.4% | 3.9 | 0.8 | 0.5% |
| iq | 1 | 25.6 | 0.4 | 0.2% | 11.6 | 0.2 | 0.1% |
| noise | 3 | 5.6 | 0.3 | 0.2% | 5.6 | 0.3 | 0.2% |
| psrr | 3 | 5.1 | 0.3 | 0.1% | 5.1 | 0.3 | 0.2% |
| ea_block | 3 | 3.9 | 0.2 | 0.1% | 3.9 | 0.2 | 0.1% |
| all | 332 to 335 | | 176.1 | | | 154.7 | |

The cuts changed no row, corner or sample. Every figure read the same except load_margin's and,
within their numerical noise, those of the four benches whose steps are now paced.

| bench | change | work | figures |
|---|---|---|---|
| load_margin | a 2.4 ms load ramp in a transient from the 20 mA operating point, in place of a 25-point dc sweep of cold operating points, 4 of which fell back to a transient operating point at typical and at slow | 1 operating point and 1044 time points | 27.748, 33.447, 38.134 mA before, 27.760, 33.455, 38.137 mA now (slow, typical, fast) |
| function | steps of up to 100 ns, 20 ns before | 5514 to 1145 time points | the same at every corner; the divider fault still reads 1.7175 V |
| iq | steps of up to 500 ns, 100 ns before | 2059 to 462 time points | the same, 113.94 uA |
| dc, stability, ea_dc | the plain Newton start of each cold operating point skipped (noopiter), which converged at 1 of the 55 operating points of the three runs | 12%, 11% and 19% fewer iterations | the same at every corner and, to five digits, in six samples rerun both ways |
| power | a step pacer (below) holds steps of 16 to 20 ns up to 12 us and from 60 to 70 us, about 10 ns from 4.5 to 7 us, and up to 1 us in the hold, 20 ns everywhere before | 3647 to 1537 time points and 8759 to 4612 iterations at typical | the rise -2.1 to +1.0 mV and the fall -1.2 to +1.1 mV over the three corners and ten samples at fast, gate_lag_mv -1.3 to +6.6 mV, every other figure within 0.15 mV or 0.003 us; power-good rises once |
| power_cycle | the pacer at 16 to 20 ns on the three ramps, 20 ns everywhere before | 6574 to 2163 time points and 15738 to 7008 iterations at fast | restart_overshoot_mv within 0.03 mV, restart_rise_v within 0.8 mV; power-good rises twice |
| startup_step | the pacer at 8 to 10 ns for 2 us from the start of each load edge, 10 ns everywhere before | 10031 to 703 time points and 21017 to 2218 iterations at fast | up_step_mv +0.7 to +1.0 mV and down_step_mv +0.4 to +0.5 mV, inside or within 0.1 mV of the spread of uniform 8, 9 and 10 ns steps |
| load_step | the pacer at 4 to 5 ns for 2.5 us from the start of each load edge, 5 ns everywhere before | 10020 to 1324 time points and 20422 to 3132 iterations at fast | within 0.09 mV and 0.001 us on the output, 0.5 mV on x_travel_mv |

The power bench's steps are held to 20 ns for power-good's rise and fall, and ngspice has one
maximum step for a whole transient, so the hold from 15 to 60 us, where nothing moves, took 62% of
its time points. Looser global step control moved the fall threshold at fast by 4.5 mV (100 ns and
trtol 2), 1.3 mV (200 ns and trtol 1) and 0.8 mV (the KLU solver alone), where pgood_fall_centred
has 2.2 mV to spare. Instead, the power bench and the three benches that read a restart or load
edges now pace their own steps: three phases of a sine on bench capacitors, scaled by a window
source, hold the truncation-error step at the bench's old maximum step where a figure is read, and
the maximum step is 1 us elsewhere (`doc/design_notes.rst`, "Step pacing in the transient
benches").

The figures before are commit 255288c and after commit 5640cf4 (901dd95 for the three other
benches), each bench run alone with `signoff sim --samples 0 -j 1` at the three corners on the
extracted blocks, and power also with ten samples at fast. A power-good reading has about 3 mV of
numerical noise (the output's slope times half a step), gate_lag_mv about 6 mV (it is read at the
first time point after the output reaches 1.782 V), and the startup_step dips moved by 1.0 to 1.6
mV between uniform steps of 8, 9 and 10 ns. After the change the whole power bench (93 runs, commit
5640cf4, two at a time) took 29.5 CPU-minutes by `sweeps/bench_times.py` and gave 1.6088 V for
pgood_fall_threshold at fast, 1.7448 V for pgood_rise_threshold_mismatch at slow and 1.6182 V for
pgood_fall_centred at fast, where the results run (73266e1) gave 1.6089, 1.7453 and 1.6182 V. The
30-sample runs were not made with the old bench.

One run at its slowest corner, run one after another on this machine at a load average of 2 to 3:

| bench | one run before (s) | time points before | one run now (s) | time points now |
|---|---|---|---|---|
| power | 35.6 (typical) | 3647 | 19.3 (typical) | 1537 |
| power_cycle | 70.6 (fast) | 6574 | 26.7 (fast) | 2163 |
| startup_step | 81.0 (typical) | 10032 | 12.1 (slow) | 716 |
| load_step | 80.7 (fast) | 10020 | 15.0 (slow) | 1324 |

Scaled by these ratios, the table's one-run times of the four benches become 23.0, 34.2, 16.5 and
20.8 s, and their CPU-minutes 35.7, 1.7, 0.8 and 1.0, about 42 fewer than the 81.5 that they take
in the table.

The drawn blocks' own configurations, each run whole with `signoff run -j 1`:

| configuration | CPU-min | wall time |
|---|---|---|
| eldrail_core | 2.8 | 2 min 59 s |
| eldrail_pass | 1.1 | 1 min 8 s |
| eldrail_cout | 0.5 | 33 s |
| eldrail_divider | 1.2 | 1 min 24 s |

Taken as 12% off the regulator's benches, the cuts would bring the 99.2 CPU-minutes of the last
`.ci/run` to about 88. The step pacing takes about 27% off the table's sum, which would bring it to
about 64. Neither estimate was checked by a `.ci/run`.

## Current limit

A sense finger of the pass array, one of its 101 fingers of 30/0.5 um, carries 1/100 of the pass
current at the pass device's own terminal voltages: a cascode biased from a replica diode on vout
holds its drain at vout while the output is in regulation. Its current goes into an nmos diode, a
quarter of it is mirrored onto a compare node, and a pmos copy of a reference current feeds that
node. The reference is 1.2 V from vref across 1 Mohm of res_high_po, through a one-stage buffer,
because vref comes through 10 kohm and the bias current alone spreads 1.9 to 1 over the corners.
Any excess of the sense current over the trip is mirrored with a gain of 1.5 into the pass gate.
In a short the sense drain cannot follow the output below about a threshold, the finger reads low,
and the current settles about 1.5 times above the onset seen with the output in regulation.

| figure (results run, 3.6 V input) | slow | typical | fast |
|---|---|---|---|
| current from the input with the output shorted through 1 ohm (mA) | 43.7 | 44.7 | 47.7 |
| current into a 20 ohm overload (mA) | 40.4 | 41.2 | 43.7 |
| output peak after the short is released (V) | 1.803 | 1.813 | 1.844 |
| settling within 1% after the release (us) | 0.75 | 0.60 | 0.74 |
| limit loop phase margin, short / overload (deg) | 67.0 / 114.4 | 66.5 / 109.7 | 68.7 / 108.4 |
| output fall from 20 to 24 mA at -40 / 85 C (%) | 0.0013 / 0.0016 | 0.0012 / 0.0016 | 0.0011 / 0.0015 |
| ground current at 20 mA, -40 / 85 C (uA) | 346 / 375 | 357 / 389 | 373 / 411 |

The onset, where the output falls 1% below its 20 mA value, is 28.7 and 28.4 mA at slow and -40
and 85 C, read between 4 mA steps of the limit bench; at typical and fast it lies above the bench's
32 mA. The ground current at 20 mA includes the sense finger's 1% of the load, which flows to vss.
The gate clamp of the core still sets the load margin at 2.1 V, where the sense drain sits above
vout and the finger reads low.

The error budget is in `doc/error_budget.rst`, the reviews in `doc/design_review.rst`, and each
failure met so far, with its cause and fix, in `doc/design_notes.rst`.

## Drawn blocks

Each drawn block has one klayout.db script in `layout/` that writes `build/gds/BLOCK.gds` (`make
layout`, which `make build` and `.ci/run` run first). Magic's own sky130 generators write the unit
devices (`layout/units.py`), and each script places them with the matching that its block needs.
Each block has a configuration of kind analog, `signoff/BLOCK.toml`, which runs KLayout's and
Magic's DRC, LVS, extraction with capacitance only and one row on the block alone. All four passed
every check in the results run.

| block | row on the block alone (results run, worst corner) | extracted wiring |
|---|---|---|
| eldrail_core | core_gain 64.4 dB at fast (60 dB or more) | 5,356 fF |
| eldrail_pass | pass_drop 0.109 V at slow, 20 mA with the gate at 0.35 V (0.25 V or less) | 1,528 fF |
| eldrail_cout | cout_capacitance 113.3 pF at slow, 89.6 pF at fast (86 to 115 pF) | 2,058 fF |
| eldrail_divider | divider_fb_ratio 0.66583 to 0.66774 at fast, mean ± 3 sigma of 30 samples (0.66519 to 0.66815) | 228 fF |

### Core

`layout/eldrail_core.py` draws `eldrail_core`. The table at the top of the script holds each
transistor's finger width, length and finger count, and the script stops if it differs from the
schematic. The input pair is common centroid, the mirrors, the folding sources, M5 with M6 and M24
with MB and M6B are interdigitated, and every matched group has a dummy at each end.

C1 and Cm are placed at the end of the pmos cascode row, beside the amplifier's output branch,
with M5 next to C1 and M24, rs and rz in the row below. Cc is placed at the end of the nmos mirror
row, and the start-up pull-downs with their capacitor at the end of the nmos cascode row. The gate,
x and the servo node h are drawn as their own wires. The gate runs on met4 across the drains of the
output cascodes, the boost source and sink, the clamp source and the start-up pull-down into the
plates of Cm and C1, with a spur to the gate of the clamp's sense device. x runs from C1's top plate
to the M5 and M24 drains and rs, and h runs on met3 along the foot of the M24 row to rs and rz.
Every other net has a met2 stub from each terminal and one met3 track a net above each row. Every
port, and every net that leaves its row, also has a met4 trunk at the left edge, where the port is
labelled. The planted fault `tests/faults/input_gate_via.patch` is listed in its configuration.

![eldrail_core](doc/eldrail_core_layout.png)

The nets that the loop is most sensitive to carry the following wiring capacitance (the extracted
netlist of `signoff run signoff/eldrail_core.toml` in the results run, summed by net).

| net | in all | to vss |
|---|---|---|
| gate | 315 fF | 86 fF |
| x | 35 fF | 16 fF |
| h | 28 fF | 22 fF |
| casc | 416 fF | 172 fF |
| nmos mirror gate (mirror) | 571 fF | 157 fF |
| start | 43 fF | 28 fF |

### Pass device

`layout/eldrail_pass.py` draws the 100 pass fingers as four units of shared diffusion from Magic's
generator in two rows, with a dummy finger on vin at each end of every unit, and the sense finger in
a three-finger unit of its own beside the lower row, between two dummies. The source strips are
strapped on met3 under a met4 plane that reaches the top edge (vin), the drain strips on a met3 band
out to the right edge (vout), and every finger's gate is contacted at both ends and joined at both
ends of each row to a met3 strap at the left edge (gate). The script computes the straps'
resistance from the drawing with the kit's sheet and via values, 30.6 mohm for the source and
37.2 mohm for the drain (0.61 and 0.74 mV at 20 mA), and stops unless `spice/eldrail.spice` and the
block's bench carry the same values as lumped resistors. At 60 mA the straps carry at most 62% of
the kit's average current limit. The extracted gate wiring is 362 fF, 18 fF of it to vss.

![eldrail_pass](doc/eldrail_pass_layout.png)

### Load capacitor

`layout/eldrail_cout.py` draws 56 units of 29.72 um in 8 columns of 7. The bottom plates form one
met3 sheet that leaves at the top edge (vss), and each column's top contacts, a fifth of each plate,
are strapped on met4 to a 16 um met4 bus with nothing under it (vout). The script prints an
estimate of the array's series resistance, 0.23 ohm from the straps, the vias and the vss sheet,
which no row checks. Extraction adds 1.1 pF from vout to vss.

![eldrail_cout](doc/eldrail_cout_layout.png)

### Divider

`layout/eldrail_divider.py` draws the 108 units and the two split units in five rows of 22 at a
2.2 um pitch, running left to right and back, with a dummy at each end of every row tied to the
string node beside it, inside a p-tap ring on vss. fb, pg_rise and pg_fall come out on met2 at the
left edge, and fb runs on to the feedforward capacitor beside the string, whose bottom plate is on
vout. The planted fault `tests/faults/divider_fb_tap.patch` is listed in its configuration.

![eldrail_divider](doc/eldrail_divider_layout.png)

The wiring and the failures met while drawing each block are described in `doc/design_notes.rst`.
`make picture` renders the pictures above from the GDS.

## Real-number model

`model/eldrail.sv` models the regulator by its node equations: the pass device in the EKV form,
the amplifier with its slew boost, the cascode and direct Miller paths, the FVF stage with the
travel of x, the divider, white and flicker output noise from a fixed seed, and power-good with
its hysteresis and delay. Its ports are vin, vref and iload (reals in), vout (real out) and pgood.
The model bench (`benches/model/run.py`, bench `model`) fits its parameters at each corner from
short runs of the blocks with the drawn blocks extracted, runs its testbench in both simulators and
compares the load-edge undershoot with the transistors'. It holds the core's mim capacitances at
their drawn values at the corner and fits the rest of the core's admittances. The model does not
cover the current limit. The equations, the parameters and the
block run behind each, and the model's figures beside the transistors' are in the datasheet.

## Tools

The project needs:

- `signoff`, the sign-off command installed on the machine. It runs every bench at the corners
  and judges each row against the locked limits in `signoff/eldrail.limits.toml`. Only a last
  line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is listed in
  `signoff/pending`.
- ngspice 45 and the SKY130 PDK under `$PDK_ROOT` (sky130A).
- Magic, whose sky130 device generators write the drawn blocks' unit devices, and the KLayout
  Python module (`$PYTHON_EXE`) for the layout scripts and their pictures.
- Icarus Verilog (`iverilog -g2012`, `vvp`) and Verilator 5 (`--binary --timing`) for the model.
- GNU Make, and Python 3 with numpy (the model bench's fits and the noise spectrum) and pytest for
  the tests. `make datasheet` and `make spectrum` also need matplotlib, which they install when it
  is missing.

## Running

The main job powers up the whole regulator and steps its load, at typical, and prints the figures:

    make main

The tests check the measurement code in `benches/measure/`, the model bench's fits, the noise
spectrum, the datasheet's scripts and the crossings table against inputs with known answers:

    make test

`make model` runs the model's self-checking testbench (`model/eldrail_tb.sv`) in Icarus and in
Verilator with the typical parameters in `model/eldrail_typical.svh`, which the model bench wrote at
typical in the results run. `make layout` draws the four blocks into `build/gds/` and `make
picture` renders their pictures. `make signoff` runs the sign-off of the regulator, `make
bench_times` prints each bench's runs and processor time from its run folders, and `.ci/run`
does what CI does: it installs what is missing, builds the layouts, runs `make model`, runs
`signoff run` on the regulator's configuration beside the drawn blocks' configurations, prints
`signoff/pending` and runs the tests.

Longer runs are make targets outside CI. `make crossings` runs each block's shortest bench at the
crossings of the ranges and writes `doc/crossings.rst`. `make datasheet` plots the datasheet's
typical curves from the benches at typical (about 6 minutes), `make spectrum` plots the noise
density of a 4 s record of the model beside the transistors' .noise curve, and `make
characteristics RUN=build/signoff/eldrail COMMIT=hash` writes the datasheet's table from a sign-off
run.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block |
| `layout/` | one layout script a drawn block, the module that writes Magic's unit devices, and the renderer |
| `benches/` | ngspice testbenches; `benches/measure/` holds the shared measurement code and `benches/model/` the model bench |
| `model/` | the real-number model, its testbench, its noise recorder and the typical parameters |
| `signoff/` | the sign-off configurations of the regulator and the four drawn blocks, the locked limits and corners, and the pending list |
| `sweeps/` | the crossings configuration, its script and the generator of `doc/crossings.rst`, the datasheet's plot, table and spectrum scripts, and the reader of each bench's processor time |
| `tests/` | pytest tests of the measurement code, the model bench and the document scripts, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | datasheet with its plots and table, error budget, design review, design notes, the records of attempts at the open rows (`doc/attempts/`), the crossings record and the drawn blocks' pictures |

## Enable and shutdown

en is a logic input, high enables. It drives only the gate of an nmos whose drain is pulled up to
vin by five long pmos in series, so a 1.8 V high never reaches a pmos gate on vin, and three
vin-domain inverters make the lines on (vin while enabled) and off for the other blocks. A second
pull-up, on only in shutdown, gives about 0.1 V of hysteresis. With en tied to vin the stack
draws 0.3 uA at 3.3 V. With en low:

- the bias's mirror gates and its start-up kick are held off, and its start-up stack is cut at its
  source;
- the amplifier's bias_fold and bias_pcascode are held at vin, and bias_ncascode and start at vss;
- the limit's drive is held at vin, which turns its reference, the 1 Mohm path and the trip off;
- power-good is low, because the comparator's bias current comes from the stopped bias;
- the pass gate is held at vin, and the output is discharged through an nmos and 1.05 kohm of
  res_high_po.

On en rising the edge of on lifts the bias's kick through 75 fF, as the input's ramp does at
power-up. The pass gate's hold lets go about 4 us later (7.7 us at slow and 2.1 V), when a line
charged from off by a second long stack passes its threshold: the kick overdrives the bias for
about 1.5 us, and a gate released with it let the output overshoot by up to 0.43 V. On an input
ramp with en tied to vin the lines follow the input from about 1 V, and that line rides up with the
input on its capacitor, so no switch holds a start-up node or the gate.

| figure | slow | typical | fast |
|---|---|---|---|
| input current with en low, 20 to 30 us after en falls, 3.6 V (uA) | 0.082 | 0.080 | 0.096 |
| the same, 40 to 49 us after en falls (uA) | 0.038 | 0.041 | 0.054 |
| power-good below 0.9 V after en falls through 0.9 V, 3.6 V, 20 mA (us) | 0.16 | 0.20 | 0.25 |
| output below 0.1 V after en falls, 1 Mohm load (us) | 0.93 | 0.60 | 0.56 |
| output within 1% after en rises from 50 us low, 3.6 V, 20 mA (us) | 3.58 | 3.88 | 3.70 |
| overshoot after en rises from 50 us low (mV) | 0.98 | 8.26 | 0.42 |
| en low for 5 us at 20 mA: overshoot (mV), settling (us) | 2.76, 8.68 | 8.20, 4.26 | 0.46, 3.70 |
| output peak with en low through a ramp to 3.6 V and steps to 2.4 V and back (mV) | 12.5 | 12.4 | 16.3 |
| en rising threshold at 2.1, 3.3 and 3.6 V (V) | 0.954, 1.029, 1.045 | 0.844, 0.928, 0.946 | 0.747, 0.838, 0.856 |
| en falling threshold at 2.1, 3.3 and 3.6 V (V) | 0.861, 0.931, 0.943 | 0.736, 0.813, 0.828 | 0.628, 0.710, 0.725 |
| bias within 5% after en rises with the input up (us) | 1.49 | 1.36 | 1.31 |

Power-good fell once and rose once in every case, and stayed low with en low. The current into
en reads below 1e-10 uA at 1.8 V and at vin, because the models carry no gate leakage. The
ground current is 114.25 uA at typical (iq), 0.31 uA above the same bench without the enable.

The figures are from `signoff sim signoff/eldrail.toml BENCH --corner CORNER --samples 0` on commit
3b4c1d7, with the core, the pass device, the load capacitor and the divider extracted and the
bias, the limit, the comparator and the enable as schematics. The benches are enable and
enable_powerup (3.6 V at every corner), discharge and enable_pulse (the corner's supply),
enable_threshold (the enable block with the loads of its lines) and bias_enable (the bias and the
enable blocks). The same runs gave, for rows of the specification, a power-up overshoot of 57.4,
63.8 and 68.7 mV (slow, typical, fast), one rise of power-good at 1.734, 1.735 and 1.733 V, a
restart overshoot of 30.9, 50.3 and 65.8 mV, regulation at 1.7999, 1.8009 and 1.8012 V and bias
start-up within 1.19 us. `signoff run` on `signoff/eldrail.toml` has not been run on this commit,
so the results table above carries no enable row, and the threshold was run at the crossings of
`sweeps/crossings.toml` only by hand (0.62 to 1.05 V).
