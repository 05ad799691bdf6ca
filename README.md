# Eldrail

Eldrail is a capacitor-free 1.8 V low-dropout regulator for the analog rail of an image sensor's
column readout, on SKY130. It delivers 0.1 to 20 mA from a 2.1 to 3.6 V input over -40 to 85 C into
its own 100 pF MIM load, takes its 1.2 V reference through 10 kohm from outside, and reports
power-good. Its main figure is output noise. It is built around a gate-coupled flipped voltage
follower (GC-FVF): the FVF transistor M5 senses the output, and C1 couples its drain x onto the
pass gate, so a fast local path acts on the gate within the error amplifier's own loop.

Every block is a hand-written ngspice subcircuit on g5v0d10v5 devices, res_high_po and
cap_mim_m3_1. The core (amplifier, FVF stage, C1, Cc and Cm) is drawn; the other blocks are
schematic only. A real-number SystemVerilog model (`model/eldrail.sv`) runs in Icarus and
Verilator for chip-level simulation. The datasheet is `doc/datasheet.rst`.

## Block diagram

```
 vin ──┬───────────────┬─────────────────────────────────┬──────────────┐
       │               │                                 │ source       │
  eldrail_bias    ╔════╧═══ eldrail_core (drawn) ════════╧═╗     eldrail_pgood ── pgood
  beta multiplier ║ eldrail_ea ── out ─────────┬── gate ════╬══▶ eldrail_pass     ▲ ▲
  + start-up ─ib─▶║  casc ── Cc ── vout   C1 ──┘  Cm ── vout║       │ drain      │ │
                  ║ eldrail_fvf ── x (M5, M24, servo)       ║       ├── vout     │ │
 vref ── 10k ────▶║ gate clamp, start-up pull-downs         ║       └── eldrail_cout (100 pF)
 (bench)          ╚════ fb ▲ ═══════════════════════════════╝                    │ │
                           └── eldrail_divider ◀── vout (Cff to fb)              │ │
                               pg_rise ──────────────────────────────────────────┘ │
                               pg_fall ────────────────────────────────────────────┘
```

The double frame is the drawn and extracted core (`layout/eldrail_core.py`). Every other block is
a schematic, joined by wire loads estimated in `spice/eldrail.spice`.

| block | file | ports | contents |
|---|---|---|---|
| eldrail | `spice/eldrail.spice` | vin vout vref pgood vss | top level with wire-load estimates; `eldrail_open` brings out the pass drain for the loop break |
| eldrail_bias | `spice/eldrail_bias.spice` | vin vss ib_ea ib_fvf ib_pg | beta multiplier on res_high_po with start-up, 2, 1 and 1 uA out |
| eldrail_core | `spice/eldrail_core.spice` | vin vss vref fb vout gate ib_ea ib_fvf | amplifier, FVF stage, C1 (1.5 pF), Cc (5 pF), Cm (1 pF) and the gate clamp; drawn |
| eldrail_ea | `spice/eldrail_ea.spice` | vin vss inp inm out casc ib | nmos-input folded cascode with a slew-boost pair and start-up pull-downs |
| eldrail_fvf | `spice/eldrail_fvf.spice` | vout vss x ib | M5 with a replica gate held to vss, M24 and the x servo |
| eldrail_pass | `spice/eldrail_pass.spice` | vin gate vout vss | 3000/0.5 um pfet with estimated straps and their capacitance to vss |
| eldrail_divider | `spice/eldrail_divider.spice` | vout vss fb pg_rise pg_fall | 108 res_high_po units tapped at unit 72 (fb), 75.5 (pg_rise) and 80 (pg_fall), 3 pF feedforward to fb |
| eldrail_pgood | `spice/eldrail_pgood.spice` | vin vss vref pg_rise pg_fall ib pgood | comparator with tap-selected hysteresis, push-pull output |
| eldrail_cout | `spice/eldrail_cout.spice` | vout vss | 100 pF of cap_mim_m3_1 |

## Results

The figures are from the results run: `.ci/run` on a clean clone of commit bfcbf54 with an empty
HOME, on 2026-12-21, which ran `make model`, `signoff run` on `signoff/eldrail.toml` and
`signoff/eldrail_core.toml`, and the tests, in 13 min 8 s of wall time on 8 cores (82.0
CPU-minutes, user and system, for the whole of `.ci/run`). It ended in SIGNOFF OPEN for the
regulator, with only pgood_fall_delay, ea_source and ea_sink open, and SIGNOFF PASS for the core.
A later `.ci/run` on commit 06cf028, which changed documents and the model's testbench only, gave
the same verdicts and took 15 min 25 s and 98.5 CPU-minutes. The benches themselves ran about a
fifth slower in that run (the spec check took 738 s against 609 s), so the processor time of one
run on this machine can move by that much.
The corners are typical (tt, 3.3 V, 27 C), slow (ss, 2.1 V, -40 C, high R and C) and fast (ff,
3.6 V, 85 C, low R and C); a row's `at` overrides the supply. Rows with mismatch use 30 fixed-seed
samples and give mean and 3 sigma.

The table gives each row's worst figure. The datasheet, `doc/datasheet.rst`, gives every row with
its minimum, typical and maximum over the corners from the same run, the model's figures beside the
transistors' at each corner, and the typical curves.

The source column says what was simulated. "Extracted core" is the whole regulator with
`eldrail_core` extracted from `layout/eldrail_core.py` (capacitance only) and every other block a
schematic, with the wire loads between blocks estimated in `spice/eldrail.spice`. signoff's own
table calls these rows "on the schematic", because the other blocks have no layout; the netlist of
each such run (`cells.spice` in its run folder) holds Magic's extraction of the core. "Schematic,
block alone" is a bench of one block: the amplifier (ea_block, ea_dc), the divider with the
comparator (pgood_block) or the bias (bias_start). "Model and extracted core" is the model bench,
which compares the real-number model with the whole regulator, core extracted.

| row | limit | worst | at | source | status |
|---|---|---|---|---|---|
| vout_low | 1.764 to 1.836 V | 1.788 V | slow, mean ± 3 sigma of 30 samples | extracted core | met |
| vout_high | 1.764 to 1.836 V | 1.8127 V | fast, mean ± 3 sigma of 30 samples | extracted core | met |
| load_regulation (stretch) | 50 uV/mA or less | 26.381 uV/mA | fast | extracted core | met |
| phase_margin_light | 45 deg or more | 47.209 deg | typical | extracted core | met |
| phase_margin_heavy | 45 deg or more | 62.877 deg | fast | extracted core | met |
| gain_margin_light | 10 dB or more | 50.412 dB | fast | extracted core | met |
| gain_margin_heavy | 10 dB or more | 45.966 dB | typical | extracted core | met |
| load_step_undershoot | 200 mV or less | 114.32 mV | fast | extracted core | met |
| load_step_overshoot | 200 mV or less | 110.71 mV | fast | extracted core | met |
| load_step_settling_up | 3 us or less | 1.0478 us | slow | extracted core | met |
| load_step_settling_down | 3 us or less | 1.2348 us | slow | extracted core | met |
| output_noise | 80 uVrms or less | 30.395 uVrms | fast | extracted core | met |
| output_noise_stretch (stretch) | 45 uVrms or less | 30.395 uVrms | fast | extracted core | met |
| psrr_dc | 50 dB or more | 60.214 dB | slow vdd=2.4 | extracted core | met |
| psrr_100k | 26 dB or more | 29.943 dB | slow vdd=2.4 | extracted core | met |
| powerup_settling | 50 us or less | 6.7596 us | slow vdd=3.3 | extracted core | met |
| powerup_overshoot | 90 mV or less | 67.068 mV | fast vdd=3.3 | extracted core | met |
| pgood_rises_once | exactly 1 | 1 | typical vdd=3.3 | extracted core | met |
| pgood_rise_threshold | 1.7 to 1.755 V | 1.7374 V | slow vdd=3.3 | extracted core | met |
| pgood_fall_threshold | 1.595 to 1.645 V | 1.5977 V | fast vdd=3.3, mean ± 3 sigma of 30 samples | extracted core | met |
| ground_current | 120 uA or less | 109.64 uA | typical vdd=3.3 | extracted core | met |
| regulates_typical | 1.764 to 1.836 V | 1.8009 V | typical | extracted core | met |
| regulates | 1.764 to 1.836 V | 1.8011 V | fast | extracted core | met |
| bias_startup | 10 us or less | 1.085 us | slow ramp_us=1 | schematic, block alone | met |
| model_undershoot_agreement | 20 mV or less | 10.555 mV | fast | model and extracted core | met |
| load_margin | 24 mA or more | 26.151 mA | slow | extracted core | met |
| servo_phase_margin | 45 deg or more | 103.78 deg | typical | extracted core | met |
| load_step_rebound_up | 200 mV or less | 0 mV | typical | extracted core | met |
| load_step_rebound_down | 200 mV or less | 7.949 mV | fast | extracted core | met |
| startup_step_up | 200 mV or less | 112.81 mV | fast | extracted core | met |
| startup_step_down | 200 mV or less | 109.33 mV | fast | extracted core | met |
| restart_overshoot | 90 mV or less | 65.583 mV | fast vdd=3.3 | extracted core | met |
| restart_pgood_rises_twice | exactly 2 | 2 | typical vdd=3.3 | extracted core | met |
| pgood_fall_delay | 10 ns or less | 32.332 ns | fast | schematic, block alone | **open** |
| pgood_rise_static | 1.7 to 1.755 V | 1.7133 V | fast | schematic, block alone | met |
| pgood_fall_static | 1.595 to 1.645 V | 1.6211 V | slow | schematic, block alone | met |
| pgood_rise_threshold_mismatch | 1.7 to 1.755 V | 1.7472 V | slow vdd=3.3, mean ± 3 sigma of 30 samples | extracted core | met |
| ea_gain | 60 dB or more | 65.242 dB | slow | schematic, block alone | met |
| ea_gain_top | 50 dB or more | 50.652 dB | fast | schematic, block alone | met |
| ea_gain_bottom | 50 dB or more | 51.718 dB | fast | schematic, block alone | met |
| ea_noise | 35 uVrms or less | 20.788 uVrms | fast | schematic, block alone | met |
| ea_offset | -9 to 9 mV | 8.3526 mV | typical, mean ± 3 sigma of 30 samples | schematic, block alone | met |
| boost_up_onset | 50 to 250 mV | 55.377 mV | typical, mean ± 3 sigma of 30 samples | schematic, block alone | met |
| boost_down_onset | 50 to 250 mV | 66.548 mV | typical, mean ± 3 sigma of 30 samples | schematic, block alone | met |
| ea_source | 20 uA or more | 9.7111 uA | fast | schematic, block alone | **open** |
| ea_sink | 20 uA or more | 9.6664 uA | fast | schematic, block alone | **open** |
| model_simulator_agreement | 1 mV or less | 0 mV | typical | model and extracted core | met |

The last 22 rows are the project's own: the load margin at 2.1 V, the x servo's margin, the
rebound of either sign after each load edge, load steps 50 us after power-up, the restart, the
comparator's delay and static thresholds and the 30-sample rise, the amplifier alone, and the
model's agreement between its two simulators. The open rows are listed in `signoff/pending`, and
their attempts, at least three each, in `doc/design_notes.rst`. One
slow-corner power run (`signoff sim signoff/eldrail.toml power --corner slow --samples 0`, the core
extracted on the way) takes about 50 s of wall time.

`make crossings` ran each block's shortest bench at the six crossings of the ranges (ff at 85 C and
2.1 V, ss at -40 C and 3.6 V, ss with low and ff with high resistors and capacitors, sf and fs at
27 C and 2.1 V) on the extracted core, on the circuit and benches of commit bfcbf54 (the tree held
uncommitted changes to documents and to the configuration's records of attempts only, so the table
names the commit bfcbf54-dirty). Every figure is in `doc/crossings.rst`; the rows missed there are
ea_source, ea_sink and pgood_fall_delay, which are open at the sign-off corners too.

Two planted circuit faults, patches under `tests/faults/` that signoff applies to a copy, must each
fail a row in every run. `startup_on_ngate.patch` moves the bias start-up pull-down onto the wrong
gate line, and bias_startup catches it. `divider_port_order.patch` instances the divider with its
fb and pg_rise ports swapped, so the loop regulates the output near 1.72 V. regulates_typical
catches it (1.7175 V in the results run's fault check, against 1.764 V). It also moves the model's
figures: with the patch applied, the model bench at typical read 1.7166 V for the transistors and
1.7174 V for the model at 2.1 V and 20 mA, against 1.7999 and 1.8008 V without it, and the model's
testbench failed four of its checks (`signoff sim signoff/eldrail.toml model --corner typical` on a
patched copy of commit bfcbf54).

The error budget is in `doc/error_budget.rst`, the reviews in `doc/design_review.rst`, and each
failure met so far, with its cause and fix, in `doc/design_notes.rst`.

## Drawn core

`layout/eldrail_core.py` draws `eldrail_core` into `build/gds/eldrail_core.gds` (`make layout`, which
`make build` and `.ci/run` run first). Magic's own sky130 generators write one unit device of each
size, and the script places the fingers in rows. The table at the top of the script holds each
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
labelled.

![eldrail_core](doc/eldrail_core_layout.png)

`signoff run signoff/eldrail_core.toml` checks the drawing (KLayout's and Magic's DRC, LVS,
extraction with capacitance only, the planted layout fault `tests/faults/input_gate_via.patch`,
which LVS catches) and runs `benches/core_block.sp` on the extracted core. In the results run it
passed every check. core_gain, the dc gain from fb to the gate with vout held and the gate 1.1 V
below the input, is 64.4 dB at its worst (fast) against 60 dB.

The core is 153,854 um2 with 5,324 fF of extracted wiring capacitance. The nets that the loop is
most sensitive to carry the following wiring capacitance (the extracted netlist of `signoff run
signoff/eldrail_core.toml` in the results run, summed by net).

| net | in all | to vss |
|---|---|---|
| gate | 316 fF | 86 fF |
| x | 40 fF | 16 fF |
| h | 28 fF | 22 fF |
| casc | 396 fF | 161 fF |
| nmos mirror gate (mirror) | 570 fF | 158 fF |
| start | 43 fF | 28 fF |

The wiring and the failures met while drawing it are described in `doc/design_notes.rst`.
`make picture` renders the picture above from the GDS.

## Real-number model

`model/eldrail.sv` models the regulator by its node equations: the pass device in the EKV form,
the amplifier with its slew boost, the cascode and direct Miller paths, the FVF stage with the
travel of x, the divider, white and flicker output noise from a fixed seed, and power-good with
its hysteresis and delay. Its ports are vin, vref and iload (reals in), vout (real out) and pgood.
The model bench (`benches/model/run.py`, bench `model`) fits its parameters at each corner from
short runs of the blocks with the core extracted, runs its testbench in both simulators and
compares the load-edge undershoot with the transistors'. The equations, the parameters and the
block run behind each, and the model's figures beside the transistors' are in the datasheet.

## Tools

The project needs:

- `signoff`, the sign-off command installed on the machine. It runs every bench at the corners
  and judges each row against the locked limits in `signoff/eldrail.limits.toml`. Only a last
  line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is listed in
  `signoff/pending`.
- ngspice 45 and the SKY130 PDK under `$PDK_ROOT` (sky130A).
- Magic, whose sky130 device generators write the core's unit devices, and the KLayout Python
  module (`$PYTHON_EXE`) for the layout script and its picture.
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
Verilator with the typical parameters in `model/eldrail_typical.svh`. `make layout` draws the core
into `build/gds/` and `make picture` renders its picture. `make signoff` runs the sign-off of the
regulator, and `.ci/run` does what CI does: it installs what is missing, builds the layout, runs
`make model` and `signoff run` on each configuration, prints `signoff/pending` and runs the tests.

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
| `layout/` | the core's layout script and its renderer |
| `benches/` | ngspice testbenches; `benches/measure/` holds the shared measurement code and `benches/model/` the model bench |
| `model/` | the real-number model, its testbench, its noise recorder and the typical parameters |
| `signoff/` | the sign-off configurations of the regulator and the core, the locked limits and corners, and the pending list |
| `sweeps/` | the crossings configuration, its script and the generator of `doc/crossings.rst`, and the datasheet's plot, table and spectrum scripts |
| `tests/` | pytest tests of the measurement code, the model bench and the document scripts, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | datasheet with its plots and table, error budget, design review, design notes, the crossings record and the core's picture |
