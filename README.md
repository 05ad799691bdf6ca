# Eldrail

Eldrail is a capacitor-free 1.8 V low-dropout regulator for the analog rail of an image sensor's
column readout, on SKY130. It delivers 0.1 to 20 mA from a 2.1 to 3.6 V input over -40 to 85 C into
its own 100 pF MIM load, takes its 1.2 V reference through 10 kohm from outside, and reports
power-good. A logic input en shuts it down to under 0.1 uA and discharges the output, and a power-down clear
brings its start-up nodes to a defined state once the input falls, so a restart soon after a
power-down behaves as a first power-up. Its main figure is output noise. It is built around a gate-coupled flipped voltage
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
 bias: hold ── clear ──▶ bias, core, limit, enable;  start-up nodes reset while vin is below an nmos threshold
```

Double frames mark the drawn blocks, each extracted from its own layout script in `layout/`. The
bias, the limit, the comparator and the enable are schematics, and the top level `spice/eldrail.spice` joins
the blocks with estimated wire loads and with the pass device's straps as lumped resistors computed
from its drawing.

| block | file | ports | contents | drawn, area |
|---|---|---|---|---|
| eldrail | `spice/eldrail.spice` | vin vout vref en pgood vss | top level with wire loads and the pass device's straps; `eldrail_open` brings out the pass drain and the limit's sense line for loop breaks | no |
| eldrail_bias | `spice/eldrail_bias.spice` | vin vss ib_ea ib_fvf ib_pg ib_lim on off clear | beta multiplier on res_high_po with start-up, 2, 1 and 1 uA out and a 1 uA sink for the limit's buffer, and the power-down clear | no |
| eldrail_core | `spice/eldrail_core.spice` | vin vss vref fb vout gate ib_ea ib_fvf on off clear | amplifier, FVF stage, C1 (0.7 pF), Cc (6 pF), Cm (1.7 pF) and the gate clamp | `layout/eldrail_core.py`, 160,870 um2 |
| eldrail_ea | `spice/eldrail_ea.spice` | vin vss inp inm out casc ib on off clear | nmos-input folded cascode with a slew-boost pair, start-up pull-downs and the shutdown and clear switches of its bias lines | within the core |
| eldrail_fvf | `spice/eldrail_fvf.spice` | vout vss x ib | M5 with a replica gate held to vss, M24 and the x servo | within the core |
| eldrail_pass | `spice/eldrail_pass.spice` | vin gate vout sense vss | 100 fingers of 30/0.5 um pfet and one sense finger of the same size | `layout/eldrail_pass.py`, 3,856 um2 |
| eldrail_limit | `spice/eldrail_limit.spice` | vin vss vref vout sense pull tail on clear | buffer putting vref across 1 Mohm, cascode holding the sense drain at vout, trip comparison and the excess mirrored into the gate | no |
| eldrail_divider | `spice/eldrail_divider.spice` | vout vss fb pg_rise pg_fall | 108 res_high_po units of w=1.41 tapped at unit 72 (fb), 75.5 (pg_rise) and 79.5 (pg_fall), 3 pF feedforward to fb in two units | `layout/eldrail_divider.py`, 7,409 um2 |
| eldrail_pgood | `spice/eldrail_pgood.spice` | vin vss vref pg_rise pg_fall ib pgood | comparator with tap-selected hysteresis, push-pull output | no |
| eldrail_cout | `spice/eldrail_cout.spice` | vout vss | 56 units of 29.72 um cap_mim_m3_1, 100 pF | `layout/eldrail_cout.py`, 65,793 um2 |
| eldrail_enable | `spice/eldrail_enable.spice` | vin vss en on off gate vout clear | en input stage, vin-domain inverters, the delayed hold of the pass gate and the output discharge | no |

## Results

The figures are from the results run: `.ci/run` on a clean clone of commit d6b44cf with an empty
HOME, on 2026-12-22, which ran `make model`, `signoff run` on `signoff/eldrail.toml` on seven cores
and the four drawn blocks' configurations one after another beside it on the eighth, and the
tests. The whole of `.ci/run` took 8 min 42 s of wall time on 8 cores and 55.0 CPU-minutes (user
and system), 8 min 13 s of it in the sign-off. It ended in SIGNOFF OPEN for the regulator, with 84
of its 87 rows met and only pgood_fall_delay, ea_source and ea_sink open, the three planted faults
caught, and SIGNOFF PASS for eldrail_core, eldrail_pass, eldrail_cout and eldrail_divider; the 117
tests passed.
The corners are typical (tt, 3.3 V, 27 C), slow (ss, 2.1 V, -40 C, high R and C) and fast (ff,
3.6 V, 85 C, low R and C); a row's `at` overrides the supply or the temperature. Rows with mismatch
use 30 fixed-seed samples and give mean and 3 sigma, unless they say otherwise.

Every row, with its minimum, typical and maximum over the corners, its limit, what was simulated
and the run, is in `doc/datasheet_characteristics.rst`, which `sweeps/characteristics.py` writes
from the results run's `spec/values.csv` (`make characteristics`). "Extracted blocks" there is the
whole regulator with `eldrail_core`, `eldrail_pass`, `eldrail_cout` and `eldrail_divider` each
extracted from its layout (capacitance only), the bias, the limit, the comparator and the enable as
schematics, the wire loads between blocks estimated in `spice/eldrail.spice`, and the pass device's
straps as lumped resistors. signoff's own table calls these rows "on the schematic", because four
blocks have no layout; the netlist of each such run (`cells.spice` in its run folder) holds Magic's
extraction of the four drawn blocks. "Schematic, block alone" is a bench of one block or two.
"Model and extracted blocks" is the model bench, which compares the real-number model with the
whole regulator.

The rows missed in the results run, each listed in `signoff/pending` with three records of
attempts in its `out_of_reach` (`doc/attempts/`), which the run notes as unmet and recorded as out
of reach:

| row | limit | worst | at |
|---|---|---|---|
| pgood_fall_delay | 10 ns or less | 28.765 ns | fast (26.3 ns at its best corner) |
| ea_source | 20 uA or more | 9.7111 uA | fast |
| ea_sink | 20 uA or more | 9.6664 uA | fast |

Two of the project's own stretch rows, which the run prints without judging, were missed:
line_step_floor_down_dip, 344.5 mV against 150 mV, and line_step_floor_pgood_high, -0.068 V against
0.9 V, both at slow when the input steps from 3.6 to 2.1 V in 1 us (the amplifier's weak sink, as
for ea_sink). The run also notes that in the dc and limit benches an operating point converged only
through ngspice's transient fallback; which point, and whether a figure moved with it, was not
traced.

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
the discharge row catches it (0.53 to 0.83 V over the corners 20 us after en falls with 1 Mohm,
against 0.1 V, in the results run). `input_gate_via.patch` leaves out a via of the core's input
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

In the results run (commit d6b44cf) the benches of the regulator took 51.1 of the 55.0
CPU-minutes of `.ci/run` (`make bench_times` in the run's clone):

| bench | runs | CPU-min | share | longest run |
|---|---|---|---|---|
| dc | 93 (3 corners, 30 samples at each) | 14.34 | 28.1% | slow, sample 21 (21.9 s) |
| power | 93 (3 corners, 30 samples at each) | 13.79 | 27.0% | slow 3.3 V, sample 20 (10.6 s) |
| limit | 36 (3 corners at two temperatures, 30 samples at slow) | 5.09 | 9.9% | slow 3.6 V, sample 21 (15.0 s) |
| stability | 33 (3 corners, 30 samples at typical) | 3.13 | 6.1% | typical (10.0 s) |
| model | 3 | 2.39 | 4.7% | slow (51.1 s) |
| short | 3 | 2.19 | 4.3% | slow 3.6 V (48.4 s) |
| power_cycle | 9 (3 corners, gaps of 1, 3 and 10 us) | 1.94 | 3.8% | typical, 10 us (15.4 s) |
| ea_dc | 30 | 1.41 | 2.8% | typical, sample 19 (3.6 s) |
| enable | 3 | 0.88 | 1.7% | slow 3.6 V (19.5 s) |
| line_step | 6 | 0.72 | 1.4% | slow 3.6 V, 2.4 V low (9.0 s) |
| short_start | 6 | 0.68 | 1.3% | slow, start 0 (7.4 s) |
| enable_pulse | 3 | 0.54 | 1.1% | typical (11.3 s) |
| enable_powerup | 3 | 0.46 | 0.9% | slow 3.6 V (10.0 s) |
| pgood_block | 3 | 0.41 | 0.8% | typical (8.3 s) |
| load_margin | 3 | 0.39 | 0.8% | typical (8.3 s) |
| discharge, fault discharge_polarity | 3 | 0.38 | 0.8% | slow (8.5 s) |
| load_step | 3 | 0.36 | 0.7% | slow (7.5 s) |
| discharge | 3 | 0.34 | 0.7% | slow (7.6 s) |
| function | 3 | 0.30 | 0.6% | slow (7.1 s) |
| startup_step | 3 | 0.29 | 0.6% | slow (7.6 s) |
| bias_start, fault startup_on_ngate | 6 | 0.17 | 0.3% | fast, 1 ms ramp (3.0 s) |
| noise | 3 | 0.17 | 0.3% | slow (4.2 s) |
| bias_start | 6 | 0.16 | 0.3% | typical, 1 ms ramp (2.9 s) |
| psrr | 3 | 0.15 | 0.3% | slow 2.4 V (3.3 s) |
| function, fault divider_port_order | 1 | 0.11 | 0.2% | typical (6.5 s) |
| enable_threshold | 9 | 0.08 | 0.2% | slow 3.3 V (0.6 s) |
| iq | 1 | 0.07 | 0.1% | typical 3.3 V (4.1 s) |
| ea_block | 3 | 0.07 | 0.1% | slow (1.5 s) |
| limit_block | 6 | 0.06 | 0.1% | fast 3.6 V (0.7 s) |
| bias_enable | 3 | 0.02 | 0.0% | fast (0.5 s) |
| all | 383 | 51.13 | 100.0% | |

The drawn blocks' configurations ran one after another beside it: eldrail_core in about 2.4
minutes of checks (DRC 50 s, the core_gain bench 53 s, extraction, LVS and the fault 40 s),
eldrail_pass in 53 s, eldrail_divider in 40 s and eldrail_cout in 18 s, as the run's log gives
each check's seconds.

The processor time of a run depends on the host. The `.ci/run` of commit 599993a on 2026-12-21, on
a machine of the same kind with 8 cores, took 26 min 27 s and 173.9 CPU-minutes, and there one run
of short took about 137 s and the model bench 7.4 CPU-minutes, against 48 s and 2.4 CPU-minutes
here for the same decks, so that host ran the benches about three times slower. The sampled runs of
dc, limit and stability now compute only what their rows judge (commit dd1e6fb): dc takes the four
corners of its grid, limit stops at 24 mA, and stability stops after the light-load margin. On a
host three times slower than this one the results run would take about 165 CPU-minutes, and on two
such cores about 83 minutes of wall time, inside CI's 120.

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
| current from the input with the output shorted through 1 ohm (mA) | 43.5 | 44.5 | 47.5 |
| current into a 20 ohm overload (mA) | 40.3 | 41.1 | 43.5 |
| output peak after the short is released (V) | 1.803 | 1.813 | 1.843 |
| settling within 1% after the release (us) | 0.76 | 0.61 | 0.74 |
| limit loop phase margin, short / overload (deg) | 65.4 / 108.8 | 65.0 / 102.5 | 66.2 / 100.4 |
| output fall from 20 to 24 mA at -40 / 85 C (%) | 0.0013 / 0.0016 | 0.0013 / 0.0016 | 0.0011 / 0.0015 |
| ground current at 20 mA, -40 / 85 C (uA) | 347 / 376 | 358 / 390 | 375 / 413 |

The onset, where the output falls 1% below its 20 mA value, is 28.7 and 28.4 mA at slow and -40
and 85 C and 29.6 mA at typical and 85 C, read between 4 mA steps of the limit bench; elsewhere it
lies above the bench's 32 mA. The ground current at 20 mA includes the sense finger's 1% of the load, which flows to vss.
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
| eldrail_core | core_gain 64.4 dB at fast (60 dB or more) | 5,513 fF |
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
row, and the start-up pull-downs, the shutdown and clear switches and the start capacitor at the
end of the nmos cascode row. The gate,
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
| nmos mirror gate (mirror) | 575 fF | 158 fF |
| start | 56 fF | 33 fF |
| clear | 61 fF | 7 fF, and 18 fF to casc |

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
start-up within 1.19 us. The enable rows of the results run are in the datasheet's table. The
threshold was run at the crossings of `sweeps/crossings.toml` only by hand (0.62 to 1.05 V).

## Power-down and restart

With the input at 0 V no device conducts above its threshold, so every node that was charged keeps
its charge for tens of us, and the input's fall pushes the nodes on kick capacitors (the
amplifier's start, the bias's kick, the limit's start, the enable's sense) below vss. A restart
from there started late, and power-good rose twice or outside its window (`doc/design_notes.rst`,
"Restart soon after a power-down").

The bias block holds the power-down clear. hold is charged from vin through a pmos diode onto
0.8 pF, with its well on hold, and is left charged when the input falls. A weak pmos with its gate
on vin passes hold to the line clear, and an nmos with its gate on vin pulls clear down, so clear
rises only while the input is below an nmos threshold: 0.6 to 0.7 V at fast, 0.8 V at typical and
1.0 V at slow, as the input falls and as it rises again. clear holds ngate, the kick, the four bias
lines, on, the amplifier's bias_ncascode and the limit's start at vss, and the amplifier's start
and the enable's sense at vin, so that they ride the next ramp from its foot as on a first
power-up. With the input up, clear is held at vss and nothing that it drives conducts. The two
devices that make clear both conduct while a falling input is between their thresholds, so hold
keeps less charge the slower the input falls: at the restart hold reads 1.96 to 2.16 V after a
1 us fall from 3.3 V, 1.62 V at typical after a 10 us fall and 0.58 V at fast after a 10 ms fall,
where clear reaches only 0.32 V. A slow fall also leaves the cleared nodes time to discharge, and
the restart after a 10 ms fall still gave one rise of power-good at 1.7335 V (fast) and 1.7310 V
(slow).

| restart after 1, 3 and 10 us at 0 V (results run, 3.3 V, 90 ohm) | slow | typical | fast |
|---|---|---|---|
| power-good rises on the restart ramp | 1 | 1 | 1 |
| output at power-good's rise (V) | 1.7437 to 1.7440 | 1.7356 to 1.7370 | 1.7324 to 1.7335 |
| overshoot (mV) | 57.9 to 58.1 | 63.4 to 63.7 | 30.8 to 31.7 |
| settling within 1% from the start of the ramp (us) | 6.59 to 6.60 | 6.66 to 6.67 | 6.31 |

`signoff sim` of the same bench outside the rows gave one rise at 1.7368 V and 63.3 mV with a
0.2 us gap at typical, one rise at 1.7326 and 1.7316 V with 0.2 and 1 us at ss and 85 C, at
1.7409 V with 3 us at ff and -40 C, and at 1.7309 and 1.7280 V with 1 us and a 2.1 V input at slow
and typical. With en held low through 1 kohm for the whole cycle and a 1 us gap, the output stayed
below 0.5 mV and power-good below 65 mV at the three corners. Falls of 1 us, 100 us, 1 ms and
10 ms, dips to 0.6, 0.8 and 1.0 V, and a gap of 1 ms each gave one rise of power-good on the
restart, at 1.7275 to 1.7526 V, with at most 63.8 mV of overshoot (all on the circuit of commit
d6b44cf, not every case at every corner; `doc/design_notes.rst` lists them).
