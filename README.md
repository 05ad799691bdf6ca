# Eldrail

Eldrail is a capacitor-free 1.8 V low-dropout regulator for the analog rail of an image sensor's
column readout, on SKY130. It delivers 0.1 to 20 mA from a 2.1 to 3.6 V input over -40 to 85 C into
its own 100 pF MIM load, takes its 1.2 V reference through 10 kohm from outside, and reports
power-good. Its main figure is output noise. It is built around a gate-coupled flipped voltage
follower (GC-FVF): the FVF transistor M5 senses the output, and C1 couples its drain x onto the
pass gate, so a fast local path acts on the gate within the error amplifier's own loop.

Every block is a hand-written ngspice subcircuit on g5v0d10v5 devices, res_high_po and
cap_mim_m3_1. The core (amplifier, FVF stage, C1, Cc and Cm) is drawn; the other blocks are
schematic only, and the real-number model and the datasheet follow (see `signoff/pending`).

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
| eldrail_divider | `spice/eldrail_divider.spice` | vout vss fb pg_rise pg_fall | 108 res_high_po units, 3 pF feedforward to fb |
| eldrail_pgood | `spice/eldrail_pgood.spice` | vin vss vref pg_rise pg_fall ib pgood | comparator with tap-selected hysteresis, push-pull output |
| eldrail_cout | `spice/eldrail_cout.spice` | vout vss | 100 pF of cap_mim_m3_1 |

## Results

All figures are from the schematic (no layout is extracted yet), in the results run: `.ci/run` on a
clean clone, which ran `signoff run signoff/eldrail.toml` on 2026-12-20 in 7 min 34 s of wall time
on 8 cores (57.7 CPU-minutes). The corners are typical (tt, 3.3 V, 27 C), slow (ss, 2.1 V, -40 C, high R and C)
and fast (ff, 3.6 V, 85 C, low R and C); a row's `at` overrides the supply. Rows with mismatch use
30 fixed-seed samples and give mean and 3 sigma.

| row | limit | worst | at | status |
|---|---|---|---|---|
| vout_low | 1.764 to 1.836 V | 1.793 V | slow, mean - 3 sigma | met |
| vout_high | 1.764 to 1.836 V | 1.8134 V | fast, mean + 3 sigma | met |
| phase_margin_light | 45 deg or more | 53.5 deg | typical | met |
| phase_margin_heavy | 45 deg or more | 69.3 deg | typical | met |
| gain_margin_light | 10 dB or more | 50.6 dB | typical | met |
| gain_margin_heavy | 10 dB or more | 47.5 dB | slow | met |
| load_step_undershoot | 200 mV or less | 143.3 mV | fast | met |
| load_step_overshoot | 200 mV or less | 136.1 mV | fast | met |
| load_step_settling_up | 3 us or less | 1.13 us | slow | met |
| load_step_settling_down | 3 us or less | 1.33 us | slow | met |
| output_noise | 80 uVrms or less | 37.5 uVrms | fast | met (stretch 45 uVrms met) |
| psrr_dc | 50 dB or more | 67.4 dB | slow, 2.4 V | met |
| psrr_100k | 26 dB or more | 27.0 dB | slow, 2.4 V | met |
| powerup_settling | 50 us or less | 10.0 us | slow | met |
| powerup_overshoot | 90 mV or less | 120.3 mV | fast | **open** |
| pgood_rises_once | exactly 1 | 2 | slow | **open** |
| pgood_rise_threshold | 1.70 to 1.755 V | 1.697 V | slow | **open** |
| pgood_fall_threshold | 1.595 to 1.645 V | 1.607 V | fast, mean - 3 sigma | met |
| ground_current | 120 uA or less | 107.7 uA | typical | met |
| regulates_typical | 1.764 to 1.836 V | 1.8005 V | typical | met |
| regulates | 1.764 to 1.836 V | 1.8007 V | fast | met |
| bias_startup | 10 us or less | 1.09 us | slow, 1 us ramp | met |
| model_undershoot_agreement | 20 mV or less | not measured | | **open**, no model yet |
| load_regulation (stretch) | 50 uV/mA or less | 214 uV/mA | fast | missed, gates nothing |
| servo_phase_margin | 45 deg or more | 108.2 deg | typical | met |
| load_step_rebound_up | 200 mV or less | 0 mV | every corner | met |
| load_step_rebound_down | 200 mV or less | 0.4 mV | fast | met |
| startup_step_up | 200 mV or less | 143.5 mV | fast | met |
| startup_step_down | 200 mV or less | 134.6 mV | fast | met |
| pgood_fall_delay | 10 ns or less | 46.8 ns | fast | **open** |
| ea_gain | 60 dB or more | 71.6 dB | slow | met |
| ea_noise | 35 uVrms or less | 26.5 uVrms | fast | met |
| ea_offset | -9 to 9 mV | 5.6 mV | typical, 3 sigma | met |
| ea_source | 20 uA or more | 7.2 uA | fast | **open** |
| ea_sink | 20 uA or more | 7.2 uA | fast | **open** |

The last eleven rows are the project's own: the x servo's margin, the rebound of either sign after
each load edge, load steps 50 us after power-up, the comparator's delay, and the amplifier alone
(`benches/ea_block.sp`). One slow-corner power
run (`signoff sim signoff/eldrail.toml power --corner slow --samples 0`) takes 6.8 s of wall time.

The error budget is in `doc/error_budget.rst`, the review of the plan in `doc/design_review.rst`,
and each failure met so far, with its cause and fix, in `doc/design_notes.rst`.

## Drawn core

`layout/eldrail_core.py` draws `eldrail_core` into `build/gds/eldrail_core.gds` (`make layout`).
Magic's own sky130 generators write one unit device of each size, and the script places the
fingers in rows. The table at the top of the script holds each transistor's finger width, length
and finger count. The input pair is common centroid, the mirrors, the folding sources, M5 with M6
and M24 with MB and M6B are interdigitated, and every matched group has a dummy at each end.

C1 and Cm are placed at the end of the pmos cascode row, beside the amplifier's output branch,
with M5 next to C1 and M24, rs and rz in the row below. Cc is placed at the end of the nmos mirror
row. The gate, x and the servo node h are drawn as their own wires. The gate runs on met4 across
the drains of the output cascodes, the boost source and sink, the clamp source and the start-up
pull-down into the plates of Cm and C1, with a spur to the gate of the clamp's sense device. x runs
from C1's top plate to the M5 and M24 drains and rs, and h runs on met3 along the foot of the M24
row to rs and rz. Every other net has a met2 stub from each terminal and one met3 track a net above
each row. Every port, and every net that leaves its row, also has a met4 trunk at the left edge,
where the port is labelled.

![eldrail_core](doc/eldrail_core_layout.png)

`signoff run signoff/eldrail_core.toml` checks the drawing (KLayout's and Magic's DRC, LVS,
extraction with capacitance only, the planted LVS fault) and runs `benches/core_block.sp` on the
extracted core. The figures below come from one such run, `signoff run signoff/eldrail_core.toml
-j 2`, which took 89 s of wall time and ended in SIGNOFF FAIL. DRC in both decks, LVS, extraction
and the planted fault passed, and core_gain failed. The bench holds the gate at 1.0 V, where the gate
clamp conducts at the typical and fast supplies, and the schematic gives the same figures
(`signoff sim signoff/eldrail_core.toml core_block --schematic`). The cause is described in
`doc/design_notes.rst`.

| figure | typical | slow | fast |
|---|---|---|---|
| core_gain, dc gain from fb to the gate (60 dB or more), extracted core | -94.71 dB | 66.13 dB | -92.26 dB |
| the same on the schematic | -94.69 dB | 66.17 dB | -92.23 dB |

The core is 152,837 um2 with 5,309 fF of extracted wiring capacitance (the same run). From
`signoff extract signoff/eldrail_core.toml`, the nets that the loop is most sensitive to carry the
following wiring capacitance.

| net | in all | to vss |
|---|---|---|
| gate | 316 fF | 86 fF |
| x | 40 fF | 16 fF |
| h | 28 fF | 22 fF |
| casc | 388 fF | 159 fF |
| nmos mirror gate (mirror) | 570 fF | 158 fF |
| start | 33 fF | 22 fF |

The wiring and the failures met while drawing it are described in `doc/design_notes.rst`.

The extracted core is simulated in the regulator's benches through its layout key in
`signoff/eldrail.toml`. Each figure below is from one `signoff sim signoff/eldrail.toml BENCH
--corner CORNER --samples 0` on the extracted core, beside the same command with `--schematic`.
The power figures of the extracted core come from signoff's power deck run by ngspice directly,
because `benches/power.sp` probes a node by its hierarchical name, which the flat extracted netlist
does not have (see `doc/design_notes.rst`).

| row | bench, corner | schematic | extracted core |
|---|---|---|---|
| phase_margin_light | stability, typical | 47.9 deg | 46.9 deg |
| phase_margin_light | stability, slow | 47.7 deg | 46.9 deg |
| phase_margin_light | stability, fast | 48.1 deg | 47.4 deg |
| phase_margin_heavy | stability, typical | 61.5 deg | 63.8 deg |
| gain_margin_light | stability, typical | 50.9 dB | 50.9 dB |
| servo_phase_margin | stability, typical | 107.0 deg | 103.7 deg |
| psrr_100k | psrr, slow | 29.96 dB | 29.91 dB |
| load_step_undershoot | load_step, fast | 105.3 mV | 114.1 mV |
| load_step_overshoot | load_step, fast | 105.2 mV | 110.3 mV |
| powerup_overshoot | power, slow | 56.4 mV | 68.0 mV |
| pgood_rise_threshold | power, slow | 1.7336 V | 1.7305 V |
| powerup_settling | power, slow | 6.73 us | 6.70 us |

`make picture` renders the picture above from the GDS.

## Tools

The project needs:

- `signoff`, the sign-off command installed on the machine. It runs every bench at the corners
  and judges each row against the locked limits in `signoff/eldrail.limits.toml`. Only a last
  line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is listed in
  `signoff/pending`.
- ngspice 45 and the SKY130 PDK under `$PDK_ROOT` (sky130A).
- Magic, whose sky130 device generators write the core's unit devices, and the KLayout Python
  module (`$PYTHON_EXE`) for the layout script and its picture.
- GNU Make, and Python 3 with pytest for the measurement tests.

## Running

The main job powers up the whole regulator and steps its load, at typical, and prints the figures:

    make main

The tests check the measurement code in `benches/measure/` and the crossings table against inputs
with known answers:

    make test

`make layout` draws the core into `build/gds/` and `make picture` renders its picture. `make
signoff` runs the sign-off of the regulator, and `.ci/run` does what CI does: it installs what is
missing, builds the layout, runs `signoff run` on each configuration, prints `signoff/pending` and
runs the tests. `make crossings` runs each block's shortest bench at the crossings of the ranges
outside CI and writes `doc/crossings.rst`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block |
| `layout/` | the core's layout script and its renderer |
| `benches/` | ngspice testbenches; `benches/measure/` holds the shared measurement code |
| `signoff/` | the sign-off configurations of the regulator and the core, the locked limits and corners, and the pending list |
| `sweeps/` | the crossings configuration, its script and the generator of `doc/crossings.rst` |
| `tests/` | pytest tests of the measurement code and the crossings table, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | error budget, design review, design notes, the crossings record and the core's picture |
