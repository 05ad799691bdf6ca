Eldrail 1.8 V low-dropout regulator
===================================

Eldrail is a capacitor-free low-dropout regulator on SKY130 that supplies 1.8 V at 0.1 to 20 mA from
a 2.1 to 3.6 V input. It is meant for the analog rail of an image sensor's column readout, where the
output noise matters most. The loop is a gate-coupled flipped voltage follower (GC-FVF). The FVF
transistor M5 senses the output, and C1 couples its drain x onto the gate of the pass device, so a
fast local path acts on the gate inside the error amplifier's own loop. The 100 pF load capacitor
is on chip, and no external capacitor is needed. The 1.2 V reference comes from outside through
10 kohm. A comparator with hysteresis drives the power-good output.

The blocks are built from g5v0d10v5 transistors, res_high_po and cap_mim_m3_1. The core (amplifier, FVF
stage, C1, Cc, Cm and the gate clamp) is drawn. The other blocks are schematics joined by wire loads
estimated in ``spice/eldrail.spice``.

Block diagram
-------------

::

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

The double frame is the drawn core ``eldrail_core``. The 10 kohm reference resistor is outside the
regulator and is placed in every testbench.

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
   * - vref
     - input
     - 1.2 V from a source of 10 kohm. The pin drives MOS gates only, so it draws no dc current.
       The noise of the reference and its source is not part of the output noise figure.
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
       ramps of 1 us and 1 ms.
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

- "Extracted core" is the whole regulator with ``eldrail_core`` extracted from its layout
  (capacitance only) and every other block a schematic. signoff's own table says "schematic" for
  these runs, because the other blocks have no layout.
- "Schematic, block alone" is a testbench of one block: the amplifier (ea_block, ea_dc), the
  divider with the comparator (pgood_block) or the bias (bias_start).
- "Model and extracted core" compares the real-number model with the transistors.

A row without a figure in the run is listed as not measured. The table does not judge the rows.
The verdict of the run is in its ``report.json``, and the rows still open are listed in
``signoff/pending``.

.. include:: datasheet_characteristics.rst

Typical curves
--------------

The curves below were made by one run of ``make datasheet`` on the testbenches, netlists and
layout of commit de6f629. The target runs each testbench at the typical corner with ``signoff
sim`` (no mismatch samples), and ``sweeps/datasheet.py`` reruns a copy of each run folder with
added ``wrdata`` lines and plots the result. Every curve is the whole regulator with the core
extracted. Unless a caption says otherwise, the input is 3.3 V and the reference is 1.2 V through
10 kohm.

.. figure:: datasheet/power_cycle.png

   Power-up and power-down with power-good. The input ramps from 0 to 3.3 V in 10 us, holds for
   50 us and falls back to 0 in 10 us, with a 90 ohm load (20 mA at 1.8 V). Made by
   ``sweeps/datasheet.py`` from ``benches/power.sp`` at typical (tt, 27 C), extracted core.

.. figure:: datasheet/load_step.png

   Load step from 0.1 to 20 mA (left) and back (right), each with a 1 us edge. The dashed line is
   the load current. Made by ``sweeps/datasheet.py`` from ``benches/load_step.sp`` at typical
   (tt, 3.3 V, 27 C), extracted core.

.. figure:: datasheet/loop_gain.png

   Loop gain and phase at 0.1 and 20 mA, with the loop broken at the drain of the pass device by
   Tian's method. The phase margin is 180 degrees plus the phase where the gain crosses 0 dB.
   Made by ``sweeps/datasheet.py`` from ``benches/stability.sp`` at typical (tt, 3.3 V, 27 C),
   extracted core.

.. figure:: datasheet/psrr.png

   Supply rejection against frequency at 10 mA with a 2.4 V input, the condition of the psrr rows.
   Made by ``sweeps/datasheet.py`` from ``benches/psrr.sp`` at typical (tt, 27 C), extracted core.

.. figure:: datasheet/vout_vs_vin.png

   Output against input at 0.1 and 20 mA, with the regulated range enlarged on the right. The
   input source is swept from 1.5 to 3.6 V in steps of 70 mV, each point a cold operating point,
   and the curve is plotted against the vin pin behind the 0.5 ohm source resistance. Made by
   ``sweeps/datasheet.py`` from a deck derived from the typical run folder of ``benches/dc.sp``
   (tt, 27 C), extracted core.

.. figure:: datasheet/noise_density.png

   Output noise density of the transistors and of the real-number model. This plot is written by
   ``make spectrum``, not by ``make datasheet``, and is absent until that target has run.

Layout
------

.. figure:: eldrail_core_layout.png

   ``eldrail_core`` as drawn by ``layout/eldrail_core.py`` (``make layout``), rendered by
   ``make picture``.
