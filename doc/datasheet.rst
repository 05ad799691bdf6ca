Eldrail 1.8 V low-dropout regulator
===================================

Eldrail is a capacitor-free low-dropout regulator on SKY130 that supplies 1.8 V at 0.1 to 20 mA from
a 2.1 to 3.6 V input. It is meant for the analog rail of an image sensor's column readout, where the
output noise matters most. The loop is a gate-coupled flipped voltage follower (GC-FVF). The FVF
transistor M5 senses the output, and C1 couples its drain x onto the gate of the pass device, so a
fast local path acts on the gate inside the error amplifier's own loop. The 100 pF load capacitor
is on chip, and no external capacitor is needed. The 1.2 V reference comes from outside through
10 kohm. A comparator with hysteresis drives the power-good output, and a current limit holds the
output current near 45 mA into a short.

The blocks are built from g5v0d10v5 transistors, res_high_po and cap_mim_m3_1. The core (amplifier, FVF
stage, C1, Cc, Cm and the gate clamp), the pass device, the load capacitor and the divider are
drawn. The bias, the current limit, the comparator and the enable are schematics, joined to the drawn blocks by
wire loads estimated in ``spice/eldrail.spice``, where the pass device's straps are lumped
resistors computed from its drawing.

Block diagram
-------------

::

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

Double frames mark the drawn blocks. The 10 kohm reference resistor is outside the regulator and is
placed in every testbench.

Pins
----

The top level is the subcircuit ``eldrail`` in ``spice/eldrail.spice``.

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - Pin
     - Direction
     - Requirements
   * - vin
     - supply
     - 2.1 to 3.6 V. It carries the load current and the ground current. The pass device, the core
       and the bias with the comparator are fed on separate wires from this pin.
   * - vout
     - output
     - 1.8 V for loads of 0.1 to 20 mA to vss. The 100 pF load capacitor is inside. No external
       capacitor is needed, and none was simulated.
       A short to vss draws 44 to 48 mA at 3.6 V, and the output returns without overshoot beyond
       1.85 V when the short is released (Current limit).
   * - vref
     - input
     - 1.2 V from a source of 10 kohm. The pin drives MOS gates only, so it draws no dc current.
       The noise of the reference and its source is not part of the output noise figure.
   * - en
     - input
     - Logic input, high enables, with its threshold between 0.5 and 1.2 V, so 1.8 V logic and a
       tie to vin both work. Any level from vss to vin is allowed. It drives one MOS gate, so it
       draws no dc current. With en low the input current is under 0.1 uA at 3.6 V, the output is
       discharged through about 1 kohm and power-good is low (README, Enable and shutdown).
   * - pgood
     - output
     - Push-pull between vin and vss. It is asserted when the output rises through the rise
       threshold and deasserted when it falls through the fall threshold. The testbenches load it
       with its wire capacitance only.
   * - vss
     - ground
     - Return of the load and of every block.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Condition
     - Range
     - Note
   * - Input voltage
     - 2.1 to 3.6 V
     - The power testbenches ramp it from 0 in 10 us, and bias start-up is also checked with
       ramps of 1 us and 1 ms. The power-up figures hold for ramps of 10 us or slower at 20 mA.
       On faster ramps the output follows the input above 1.8 V until the bias starts, and with a
       light load the overshoot exceeds 90 mV.
   * - Load current
     - 0.1 to 20 mA
     - Load steps are checked with edges of 1 us.
   * - Temperature
     - -40 to 85 C
     -
   * - Reference
     - 1.2 V through 10 kohm
     - Taken as noiseless in the noise figure.
   * - Output capacitance
     - 100 pF on chip
     - cap_mim_m3_1, which moves with the capacitor corner. No external capacitor.

Electrical characteristics
--------------------------

Every row of the sign-off configuration ``signoff/eldrail.toml`` is listed, with the limits of the
specification (``signoff/eldrail.limits.toml``) and the project's own rows, whose limits are marked
"own". Rows marked "stretch" are printed by sign-off and gate nothing. The conditions are each
row's own description in the configuration.

The corners are typical (tt, 3.3 V, 27 C), slow (ss, 2.1 V, -40 C, high resistors and capacitors)
and fast (ff, 3.6 V, 85 C, low resistors and capacitors). A row that names an input voltage or
another parameter runs at that value at every corner. The min and max columns are the least and
greatest figure over every corner and every such condition. A row with mismatch gives the mean
minus 3 sigma and the mean plus 3 sigma of 30 fixed-seed samples at each of its corners, and its
typ column is the mean at typical. Where a row runs under several conditions, typ gives the typical
corner's figure for each of them.

The source column says what was simulated:

- "Extracted blocks" is the whole regulator with the core, the pass device, the load capacitor
  and the divider extracted from their layouts (capacitance only), the pass device's straps as
  lumped resistors, and the bias, the current limit, the comparator and the enable as schematics.
  signoff's own table says "schematic" for these runs, because four blocks have no layout.
- "Schematic, block alone" is a testbench of one block or two: the amplifier (ea_block, ea_dc), the
  divider with the comparator (pgood_block), the bias (bias_start), the bias with the enable
  (bias_enable), the enable (enable_threshold) or the limit's reference buffer (limit_block).
- "Model and extracted blocks" compares the real-number model with the transistors.

A row without a figure in the run is listed as not measured. The table does not judge the rows.
The verdict of the run is in its ``report.json``, and the rows still open are listed in
``signoff/pending``.

.. include:: datasheet_characteristics.rst

Power-down and restart
----------------------

When the input falls to 0 V, the bias lines, the start-up nodes and the nodes on kick capacitors
would keep charge, or sit below vss, for tens of us. A power-down clear in the bias block leaves
0.8 pF charged from the input as it falls and, once the input is below an nmos threshold (0.6 to
1.0 V over the corners), uses that charge to hold those nodes at vss, or the start nodes at vin,
until the input rises past that threshold again. A restart therefore starts from the state of a
first power-up. With the input up the clear is held off. The slower the input falls, the less
charge is left for the clear, but the more the nodes discharge by themselves: after a 10 ms fall
the restart still gave one rise of power-good, at 1.7335 V (fast) and 1.7310 V (slow).

In the results run (``power_cycle``: 0 to 3.3 V in 10 us, 40 us held, down to 0 in 10 us, then up
again in 10 us after 1, 3 or 10 us at 0 V, 90 ohm, extracted blocks) power-good rose once on every
restart, at 1.7356 to 1.7370 V (typical), 1.7437 to 1.7440 V (slow) and 1.7324 to 1.7335 V (fast),
the restart overshot by at most 63.7, 58.1 and 31.7 mV and settled within 1% in 6.3 to 6.7 us.

Current limit
-------------

A sense finger beside the pass array, the same 30/0.5 um as each of its 100 fingers, carries 1/100
of the pass current. With the output in regulation a cascode biased from a replica diode on vout
holds the finger's drain at vout, so it sees the pass device's own voltages. The limit compares the
finger's current with a trip current copied from 1.2 V of vref across 1 Mohm of res_high_po, and
mirrors any excess with a gain of 1.5 into the pass gate. In a short the finger's drain cannot
follow the output below about a threshold, so the finger reads low and the current settles about
1.5 times above the onset with the output in regulation. In dropout at low input the finger also
reads low, and the core's gate clamp sets the load margin. The figures below are from the results
run (CI run of commit d6b44cf) with the input at 3.6 V and the drawn blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - figure
     - slow
     - typical
     - fast
   * - current from the input with the output shorted through 1 ohm beside a 90 ohm load (mA)
     - 43.5
     - 44.5
     - 47.5
   * - current into a 20 ohm overload (mA)
     - 40.3
     - 41.1
     - 43.5
   * - output peak after the short is released in 1 us (V)
     - 1.803
     - 1.813
     - 1.843
   * - settling within 1% after the release (us)
     - 0.76
     - 0.61
     - 0.74
   * - limit loop phase margin in the short and in the overload (deg)
     - 65.4, 108.8
     - 65.0, 102.5
     - 66.2, 100.4
   * - output fall from 20 to 24 mA at -40 and 85 C (%)
     - 0.0013, 0.0016
     - 0.0013, 0.0016
     - 0.0011, 0.0015
   * - ground current at 20 mA at -40 and 85 C (uA)
     - 347, 376
     - 358, 390
     - 375, 413

The ground current at 20 mA includes the sense finger's 1% of the load, which flows to vss. The
specification's ground current is taken at 0.1 mA, where the finger carries 1 uA. Power-good falls
during the short and rises once after its release at the slow, typical and fast corners; with slow
transistors at 85 C it can rise twice just after the release. The short is released by a
conductance that falls six decades in 1 us. With 30 mismatch samples at slow and 3.6 V the output moves by 0.022% at most
from 20 to 24 mA (results run). In a run of the limit bench with every block a schematic, on the circuit
of commit 73266e1, the dc current into the short spread from 38.9 to 55.1 mA over 30 samples at
slow and fast, each at -40 and 85 C.

Real-number model
-----------------

``model/eldrail.sv`` is a real-number SystemVerilog model of the regulator for use in a chip-level
simulation. It runs in Icarus Verilog (``iverilog -g2012``) and in Verilator 5 (``--binary
--timing``), and both give the same figures to the last printed digit. Its time unit is 1 ns, with
a precision of 1 ps. At time zero the model starts at its operating point for the inputs it
sees, so an instance powered from the start needs no settling time.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Type
     - Meaning
   * - vin
     - input real
     - Input voltage in V.
   * - vref
     - input real
     - Reference voltage in V, 1.2 V nominal. The 10 kohm source is not modelled.
   * - iload
     - input real
     - Load current in A drawn from vout. It fades to zero below 0.1 V of output.
   * - vout
     - output real
     - Output voltage in V, with the output noise added.
   * - pgood
     - output logic
     - Power-good, 0 from time zero until the output first rises through PG_RISE.

The model is written as the circuit's node equations. The output node, the gate and x are joined by
the capacitance matrix of C_OUT, the pass device's C_GS and C_GD, C_M, C_1, C_X and the gate's own
capacitance, and take a linearly implicit step of STEP_NS (1 ns) with the trapezoidal weighting
IMPLICIT = 0.5. The currents into the nodes are these:

- the pass device, in the EKV form with its source on vin, mobility reduction THETA_PASS and
  channel-length modulation LAMBDA_PASS, so that its transconductance, and with it both loop
  poles, moves with the load, and its resistance sets the dropout;
- the error amplifier, a transconductance GM_EA that saturates at I_TAIL and gains the slew boost
  I_BOOST past E_BOOST of error, lagged by one pole F_EA, with the output conductance G_OUT
  referred to vin through SUPPLY_SHARE and a swing from GATE_MIN to vin - GATE_TOP;
- the cascode Miller path, C_C in series with 1/GM_CASC into the gate, and the direct capacitor C_M;
- the FVF stage, M5 as a square-law device of I_5 and GM_5 whose gate replica follows the output
  with TAU_HOLD, and x loaded by M24 and its servo as the conductance G_X, so that the travel of x
  through C_1 moves the gate;
- the divider R_DIVIDER, with fb = RATIO x vout and the amplifier's offset E_OFFSET.

The output noise is white (NOISE_WHITE, V/rtHz) plus flicker with the corner NOISE_CORNER. It is
made from a seeded xorshift generator (SEED) every NOISE_STEP_NS (4 us), the flicker as five
one-pole sources a decade apart from 1 Hz. Power-good compares the output with PG_RISE while low
and PG_FALL while high, changes PG_DELAY after its comparison does, and stays low below
PG_VIN_MIN of input.

Parameters
~~~~~~~~~~

The model bench (``benches/model/run.py``, bench ``model`` of ``signoff/eldrail.toml``) sets the
parameters at each corner from short ngspice runs through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, with the drawn blocks extracted, and writes them as ``eldrail_parameters.svh``
in its run folder. ``model/eldrail_typical.svh`` holds the set of the typical corner, as written by
the bench in the CI run of commit d6b44cf, and ``make model`` uses it. The model does not cover the
current limit.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Parameters
     - Block run (``benches/model/``)
   * - UT, VIN_REF
     - the corner's temperature (kT/q) and supply
   * - RATIO, X_REF, VSG_LIGHT, VSG_HEAVY, GATE_REF
     - ``regulator.sp``: operating points of the regulator at 0.1 and 20 mA
   * - IS_PASS, VT_PASS, N_PASS, THETA_PASS, LAMBDA_PASS
     - ``blocks.sp``: pass device alone, gate swept with 1.5, 0.6 and 0.3 V across it, fitted in
       log current
   * - C_GS, C_GD, C_GATE_WIRE (light and heavy)
     - ``blocks.sp``: gate current at 1 MHz with the gate, the source or the drain driven, at the
       gate voltages of 0.1 and 20 mA
   * - C_OUT, R_DIVIDER
     - ``blocks.sp``: load capacitor at 1 MHz and divider current at 1.8 V
   * - E_OFFSET, GM_EA, I_TAIL, I_BOOST, E_BOOST, W_BOOST
     - ``core.sp``: gate current of the core against fb, the gate held at its 0.1 mA voltage
   * - F_EA, G_OUT, SUPPLY_SHARE
     - ``core.sp``: admittances from fb, the gate and vin into the gate pin
   * - C_M, C_C, C_1
     - ``core.sp``: copies of the core's three mim capacitors with the schematic's sizes, at 1 MHz
   * - GM_CASC, C_X, GM_5, G_X, C_EA
     - ``core.sp``: admittances from vout and from the gate into the gate pin, fitted from 30 kHz to
       100 MHz with C_M, C_C and C_1 held
   * - I_5, TAU_HOLD
     - ``core.sp``: current and low-frequency admittance of the core's vout pin (M5 is eight of
       the nine replica units that share the pin)
   * - NOISE_WHITE, NOISE_CORNER
     - ``regulator.sp``: .noise of the regulator at 10 mA, fitted from 10 Hz to 100 kHz
   * - PG_RISE, PG_FALL, PG_DELAY
     - ``pgood.sp``: divider and comparator on 2 mV/us output ramps and a 2.3 V/us fall

Four parameters are design values, because no block run reaches them: GATE_MIN (0.35 V) and
GATE_TOP (0.1 V), the amplifier's swing, I_CASC (22 uA), the output branch current that bounds
the Cc path when the output rises fast, and PG_VIN_MIN (1.7 V), the input below which the
comparator and its bias stop.

Testbench
~~~~~~~~~

``model/eldrail_tb.sv`` checks itself: from the operating point at the corner's input and 0.1 mA it
steps the load to 20 mA and back with 1 us edges, runs 20 mA at 2.1 V, ramps the input down and up
at 20 mV/us through the power-good thresholds, measures the supply rejection at 2.4 V and 10 mA
with a 0.1 V step and a 10 mV sine at 100 kHz, powers the regulator down and up again with 10 us
ramps, and takes the noise from 10 Hz to 100 kHz of a second, noisy instance over 120 ms (band
edges of second order). It fails on an unknown pgood at any 100 ns sample, and on any figure
outside the specification's limit. ``make model`` runs it with the typical parameters in both
simulators, and ``.ci/run`` runs ``make model``.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench prints each figure of the model (from Icarus) beside the same figure of the
transistors, and the two sign-off rows judge the load-edge undershoot (model_undershoot_agreement,
at most 20 mV) and the largest difference between Icarus and Verilator (model_simulator_agreement,
an own row, at most 1 mV). The transistor figures come from ``regulator.sp`` (the whole regulator
with the drawn blocks extracted) and from ``pgood.sp`` (divider and comparator alone, static
thresholds).

The figures below are from the model bench in the CI run of commit 73266e1 (``.ci/run`` on a clean
clone), at typical (tt, 3.3 V, 27 C), slow (ss, 2.1 V, -40 C, high R and C) and fast (ff, 3.6 V,
85 C, low R and C). Each cell gives the transistors' figure, then the model's from Icarus. The
model bench found no difference between the figures of Icarus and Verilator at any corner
(model_simulator_agreement).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure (transistors / model)
     - typical
     - slow
     - fast
   * - load-edge undershoot, 0.1 to 20 mA in 1 us (mV)
     - 95.2 / 94.6
     - 82.1 / 86.2
     - 107.2 / 103.1
   * - output at 2.1 V and 20 mA (V)
     - 1.8000 / 1.8008
     - 1.7998 / 1.7980
     - 1.8002 / 1.7993
   * - supply rejection at dc, 2.4 V, 10 mA (dB)
     - 62.3 / 66.9
     - 60.2 / 59.7
     - 63.6 / 63.6
   * - supply rejection at 100 kHz (dB)
     - 32.6 / 32.1
     - 30.5 / 28.7
     - 34.9 / 33.9
   * - output noise, 10 Hz to 100 kHz, 10 mA (uVrms)
     - 29.0 / 30.2
     - 26.4 / 27.5
     - 30.3 / 31.5
   * - power-good rise threshold (V)
     - 1.7144 / 1.7148
     - 1.7165 / 1.7170
     - 1.7134 / 1.7138
   * - power-good fall threshold (V)
     - 1.6305 / 1.6301
     - 1.6313 / 1.6308
     - 1.6295 / 1.6289
   * - undershoot difference, model_undershoot_agreement (mV)
     - 0.7
     - 4.0
     - 4.1
   * - Icarus against Verilator, model_simulator_agreement (mV)
     - 0.0
     - 0.0
     - 0.0

The model's supply rejection at dc is up to 4.6 dB above the transistors' at typical and within
0.5 dB at slow and fast. The cause has not been traced. The model's noise is 1.1 uVrms above the
.noise figure at each corner. The testbench's band
edges are of second order and pass more white noise above 100 kHz than the brick-wall integral of
.noise, and the density of the model's record, integrated from 10 Hz to 100 kHz by ``make
spectrum``, gave 29.0 uVrms against 29.1 uVrms for the transistors at typical on commit 24e8d0f.

``make spectrum`` takes a 4 s record of the model's output noise at 10 mA and typical
(``model/eldrail_noise_tb.sv`` in Verilator) and plots its density with ``sweeps/spectrum.py``
beside the .noise curve of the transistors from the model bench's typical run folder. Its run on commit 24e8d0f read 29.0 uVrms for the model and
29.1 uVrms for the transistors, and gives the noise density plot under Typical curves.

Typical curves
--------------

The curves below, but for the noise density, were made by one run of ``make datasheet`` on the
testbenches, netlists and layouts of commit 73266e1 (the tree held changes to documents and to the
model's typical parameters only). The target runs each testbench at the typical corner with ``signoff
sim`` (no mismatch samples), and ``sweeps/datasheet.py`` reruns a copy of each run folder with
added ``wrdata`` lines and plots the result. Every curve is the whole regulator with the drawn
blocks extracted. Unless a caption says otherwise, the input is 3.3 V and the reference is 1.2 V through
10 kohm.

.. figure:: datasheet/power_cycle.png

   Power-up and power-down with power-good. The input ramps from 0 to 3.3 V in 10 us, holds for
   50 us and falls back to 0 in 10 us, with a 90 ohm load (20 mA at 1.8 V). Made by
   ``sweeps/datasheet.py`` from ``benches/power.sp`` at typical (tt, 27 C), extracted blocks.

.. figure:: datasheet/load_step.png

   Load step from 0.1 to 20 mA (left) and back (right), each with a 1 us edge. The dashed line is
   the load current. Made by ``sweeps/datasheet.py`` from ``benches/load_step.sp`` at typical
   (tt, 3.3 V, 27 C), extracted blocks.

.. figure:: datasheet/loop_gain.png

   Loop gain and phase at 0.1 and 20 mA, with the loop broken at the drain of the pass device by
   Tian's method. The phase margin is 180 degrees plus the phase where the gain crosses 0 dB.
   Made by ``sweeps/datasheet.py`` from ``benches/stability.sp`` at typical (tt, 3.3 V, 27 C),
   extracted blocks.

.. figure:: datasheet/psrr.png

   Supply rejection against frequency at 10 mA with a 2.4 V input, the condition of the psrr rows.
   Made by ``sweeps/datasheet.py`` from ``benches/psrr.sp`` at typical (tt, 27 C), extracted blocks.

.. figure:: datasheet/vout_vs_vin.png

   Output against input at 0.1 and 20 mA, with the regulated range enlarged on the right. The
   input source is swept from 1.5 to 3.6 V in steps of 70 mV, each point a cold operating point,
   and the curve is plotted against the vin pin behind the 0.5 ohm source resistance. Made by
   ``sweeps/datasheet.py`` from a deck derived from the typical run folder of ``benches/dc.sp``
   (tt, 27 C), extracted blocks.

.. figure:: datasheet/noise_density.png

   Output noise density at 10 mA of the transistors (.noise of the regulator, 29.1 uVrms from 10 Hz
   to 100 kHz) and of a 4 s record of the real-number model with the typical parameters (29.0
   uVrms from its density, 65536-point Hann segments overlapping by half, the first 0.5 s left
   out). Made by ``make spectrum`` (``sweeps/spectrum.py``) on commit 24e8d0f, before the core's
   capacitor change and the drawn pass device, load capacitor and divider, typical (tt, 3.3 V,
   27 C), core extracted. It has not been made again since.

Layout
------

Four blocks are drawn, each by its own script in ``layout/`` (``make layout``), and each picture is
rendered by ``make picture``. The areas and the extracted wiring (capacitance summed over the extracted
netlist) are from the results run of the README, on commit d6b44cf.

.. list-table::
   :header-rows: 1
   :widths: 20 30 20 30

   * - block
     - script
     - area (um2)
     - extracted wiring (fF)
   * - eldrail_core
     - ``layout/eldrail_core.py``
     - 160,870
     - 5,513
   * - eldrail_pass
     - ``layout/eldrail_pass.py``
     - 3,856
     - 1,528
   * - eldrail_cout
     - ``layout/eldrail_cout.py``
     - 65,793
     - 2,058
   * - eldrail_divider
     - ``layout/eldrail_divider.py``
     - 7,409
     - 228

.. figure:: eldrail_core_layout.png

   ``eldrail_core``: amplifier, FVF stage, C1, Cc, Cm and the gate clamp.

.. figure:: eldrail_pass_layout.png

   ``eldrail_pass``: 100 pass fingers in four shared-diffusion units and the sense finger beside
   them.

.. figure:: eldrail_cout_layout.png

   ``eldrail_cout``: 56 mim units with their met4 straps to vout.

.. figure:: eldrail_divider_layout.png

   ``eldrail_divider``: five rows of res_high_po units with row-end dummies and the feedforward
   capacitor.
