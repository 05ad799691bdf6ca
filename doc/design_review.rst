Design review
=============

The plan was reviewed before any circuit was drawn, and a second reading of the plan against the
specification followed. Each finding below was worked as a concrete case at the worst corner. The
table keeps the failing case, its severity, the fix taken and the testbench run that covers it. The
figures quoted in the last column come from the schematic at the corners of ``signoff/corners.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - 0.1 mA at the typical and fast corners. The pass gate is unbuffered, so gate and output both
       integrate near crossover and all phase lead comes from Cc through the output cascode. With a
       small cascode current the phase lead stops near 36 to 39 degrees.
     - blocks the design
     - Output cascode in weak inversion at 22 uA, Cc of 3 pF into it and 1 pF straight to the gate,
       a modest input-pair gm, and x made a resistive node by the servo so that C1 adds lead.
     - ``stability`` at 0.1 mA, every corner (phase_margin_light, gain_margin_light)
   * - 2
     - Slow corner, 2.1 V, 20 mA. A pass device sized for the gate at the amplifier's 0.35 V floor
       leaves no room for the source and wiring drop.
     - loses a row
     - 3000 um of pfet_g5v0d10v5 at l = 0.5 um with about 1 ohm of straps, so the gate sits near
       0.6 V at 20 mA and 2.1 V.
     - ``dc`` prints gate_20ma_2v1 (vout_low)
   * - 3
     - Load step 0.1 to 20 mA at slow. Charge sharing between C1 and the gate moves the gate by
       only part of x's travel, and a weak amplifier must slew the rest.
     - loses margin
     - Slew-boost pair that gives 20 uA or more each way beyond about 100 mV of error, and x
       servoed near 1 V. At 100 mV the amplifier gives 8 uA, short of the 20 uA planned. The load
       steps do not depend on the boost.
     - ``load_step`` prints x_travel_mv and gate_travel_mv (load_step rows)
   * - 4
     - Power-up at typical. A saturated amplifier lifts the gate too slowly and the output
       overshoots.
     - loses a row
     - Slew boost with a 100 mV dead zone, its tail fed from the folding-source bias, a faster nmos
       cascode bias and a feedforward capacitor on the divider. The fast corner still overshoots
       by 120 mV, and that row stays open.
     - ``power`` prints gate_lag_mv (powerup_overshoot)
   * - 5
     - Falling ramp, slow, 20 mA. In triode the output falls faster than the input near 1.62 V, so
       comparator delay and offset move the falling threshold.
     - loses a row
     - Two-stage comparator with a push-pull output. Its delay is about 43 ns, not under 10 ns, so
       the pg_fall tap sits one unit high to centre the threshold (1.607 to 1.631 V at 3 sigma).
     - ``power`` prints pg_fall_slope_v_per_us (pgood_fall_threshold, 30 samples, every corner),
       ``pgood_block`` (pgood_fall_delay)
   * - 6
     - Benches where the input starts at zero. An ideal load current drives the output below
       ground, or the operating point fails and the run silently starts from a transient.
     - loses rows
     - Resistive loads wherever the input starts at zero, current sources only where the input is
       present from the operating point.
     - ``power``, ``function``, ``iq``, ``startup_step``
   * - 7
     - Any load, typical. A resistor and capacitor from x to M5's gate form a lightly damped loop
       that rings inside the noise band, and a vout-referred M5 bias removes gm5.
     - margin
     - M5's gate is a vout-referred replica held to vss by 5 pF above 64 kHz. The servo makes x a
       partly diode-connected M24 node, dominated by one pole.
     - ``stability`` second break, every corner (servo_phase_margin)
   * - 8
     - 1 ms bias ramp at fast. Counting from the input reaching 2.1 V measured supply sensitivity
       rather than start-up.
     - margin
     - The row counts from the end of the ramp, and the bias core stays uncascoded with long
       devices.
     - ``bias_start`` at both ramps, every corner (bias_startup)
   * - 9
     - Sign-off on a 2-core machine. Sampled power runs at 1 ns steps come near the CI time limit.
     - margin
     - 20 ns maximum step with interpolated crossings. One slow-corner power run takes 6.8 s.
     - the results run recorded in the README
   * - 10
     - The amplifier's slew, headroom and cascode targets conflict, and at 0.1 mA the phase margin
       stays below 45 degrees with the planned 20 uA tail.
     - blocks the design
     - An 11 uA tail in weak inversion with a separate slew-boost pair, a 22 uA output branch in
       weak inversion for gm_c, C1 of 1.5 pF and a 1 pF direct Miller capacitor.
     - ``stability``, ``psrr`` and ``noise``, every corner
   * - 11
     - After power-up a slow servo leaves M24 off, so a load step soon after power-good finds no
       sink on x. Every load-step bench starts from a centred operating point.
     - loses a row
     - M24 takes four fifths of x above 17 kHz, so x is held as soon as the output is up. A bench
       steps the load 50 us after the ramp.
     - ``startup_step`` (startup_step_up, startup_step_down)
   * - 12
     - The load-step rows read only the rise after the release and the dip after the step, so a
       rebound of the other sign beyond 200 mV would pass.
     - margin
     - The bench also measures the largest deviation of the other sign after each edge.
     - ``load_step`` (load_step_rebound_up, load_step_rebound_down)

Review of the first circuit
---------------------------

The first circuit was read from its netlists and from waveforms of the power, load_step, stability
and noise benches at the three corners. Its findings start at row 13. The figures in the fix column
are from the schematic (``signoff sim`` of the bench named, one run at each corner, typical, slow
and fast in that order) unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Fast, 3.6 V, 0.1 mA. The folding sources took 0.6 to 0.83 V, so the pmos output cascode
       had 11 mV across it with the gate at 2.94 V. The amplifier's top rail was near vin - 0.9 V,
       and the light-load loop gain fell to 57 dB.
     - violates the specification's amplifier
     - Folding sources of 270/2 um at 0.09 to 0.12 V of saturation voltage, with the pmos cascode
       bias taken from a copy of the folding source and its cascode. Gain at out = vin - 0.35 V is
       56.2, 61.0 and 51.1 dB, at out = 0.35 V 54.9, 56.5 and 52.0 dB (ea_block). Loop gain at
       100 Hz and 0.1 mA is 94.7, 89.2 and 90.1 dB (stability). Noise 29.1, 26.3, 30.5 uVrms.
     - ``ea_block`` (ea_gain_top, ea_gain_bottom, every corner), ``stability`` prints
       loop_gain_100hz_db
   * - 14
     - Power-up, slow. bias_fold followed the input until 5.0 us, the folding sources were off,
       casc rode up with the output through Cc, and the output dipped to 1.46 V, so power-good
       rose twice and its rise read 1.697 V.
     - loses two rows
     - A start-up pull-down on the folding-source chain, lifted by the ramp through 0.2 pF and
       released by the nmos cascode bias, and a second one that holds the gate low until the same
       release. No dip after the output first reaches 1.70 V at any corner, and power-good rises
       once. At slow the folding-source bias still settles 0.18 us after the output first reaches
       1.70 V, and the pmos cascode bias about 0.7 us after.
     - ``power`` prints dip_after_1v70_mv and bias_fold_settle_us (pgood_rises_once,
       pgood_rise_threshold)
   * - 15
     - Power-up, fast. The gate lagged its held level by 0.50 V when the output first reached
       1.782 V, and the output overshot by 120 mV.
     - loses a row
     - A gate clamp in the core: a copy of the pass device senses the gate, and its current above
       a limit taken from the amplifier's bias is mirrored back into the gate, so in dropout the
       gate waits near its working level. It acts only in dropout, so it cannot fire in turn with
       the boost. Overshoot 59.7, 60.4 and 67.1 mV (power).
     - ``power`` prints gate_lag_mv (powerup_overshoot, every corner)
   * - 16
     - PSRR at 100 kHz, slow, 27.0 dB, 1 dB over the limit before any wiring exists.
     - loses a row once drawn
     - The 15 uA tail raises the amplifier's transconductance and gives 30.0 dB at slow on the
       schematic. The gate and x are drawn as short routes on met4 and met3.
     - ``psrr`` on the extracted core, every corner
   * - 17
     - Load steps at fast, 143 mV down and 136 mV up, where the gate must cross about 0.5 V inside
       the 1 us edge at the main path's slew.
     - margin
     - The larger tail and Cc give 94.0, 81.7 and 105.5 mV down and 100.6, 99.8 and 105.6 mV up
       (load_step).
     - ``load_step`` and ``startup_step`` on the extracted core
   * - 18
     - Noise at fast, 37.5 uVrms, from the nmos mirror, the input pair and the folding sources.
     - note
     - None needed for the limit. After the changes of row 13 the largest contributors at fast are
       the nmos mirror (13.7 uVrms a device), the input pair (10.4) and the folding sources (8.6),
       read from a ``.noise`` run of the noise bench with per-device summaries on the schematic.
     - ``noise`` (output_noise and its stretch row, every corner)
   * - 19
     - The power-good rise read 1.697 to 1.749 V on the 10 us ramp, with taps set one unit off to
       absorb about 40 ns of comparator delay, so the static threshold sat low in its window.
     - loses a row
     - Taps back at units 75 and 80, smaller and faster comparator devices and a small
       regeneration capacitor. The static rise and fall are 1.7226, 1.7282, 1.7221 V and 1.6240,
       1.6246, 1.6230 V (pgood_block). The fall delay came down from 39 to 47 ns to 22.7 to 25.2 ns,
       not under 10 ns, and the 30-sample rise on the ramp reads above 1.755 V at typical and fast.
       Both rows stay open after three recorded attempts each (``doc/design_notes.rst``). With the
       extracted core that comparator's falling threshold spread under pgood_fall_threshold at
       fast, so its pair, load units and second stage were enlarged again and its tails raised to
       10 uA; the fall delay is now 29.6 to 32.1 ns (results run of the README).
     - ``pgood_block`` (pgood_rise_static, pgood_fall_static, pgood_fall_delay), ``power`` with
       30 samples (pgood_rise_threshold_mismatch)
   * - 20
     - eldrail_pass tied its gate wire capacitance to the global node 0.
     - hygiene
     - eldrail_pass has a vss port.
     - read in the netlist
   * - 21
     - A restart soon after a power-down starts from charged nodes (x at 0.55 to 0.85 V, the gate
       near 0 V) that no bench tried.
     - margin
     - A bench that restarts 10 us after the fall. It showed 245.7 mV of restart overshoot and four
       power-good rises at slow on the first circuit. See row 22.
     - ``power_cycle`` (restart_overshoot, restart_pgood_rises_twice, every corner)

Review of the power-up changes
------------------------------

The start-up pull-downs, the gate clamp and the power_cycle bench were given to a fresh helper to
review by reading. Its findings, each with the failing case it gave, are rows 22 to 25. The fix
figures are from ``signoff sim`` on the extracted core, slow, typical and fast in that order, unless
they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - Restart at slow after the start-up pull-downs: power-good rose three times. On the restart
       the charge left on the bias nodes weakens start, and casc rode up with the output through
       Cc while the gate was held, cutting off the output cascode just before start let go.
     - loses a row
     - xstart_casc holds casc low while start holds the gate (27.6 mV and two rises at slow on the
       schematic). On the extracted core start's wiring divided the kick, so the start capacitor
       went from 0.2 to 0.39 pF: restart overshoot 34.7, 51.4 and 64.4 mV, two rises, casc peak
       0.27, 0.46 and 0.53 V. In the results run of the README, after the later resistor and
       comparator changes, the restart overshoot is 65.7 mV at its worst (fast) with two rises.
     - ``power_cycle`` prints casc_restart_peak_v (restart_overshoot,
       restart_pgood_rises_twice)
   * - 23
     - Clamp onset. The sense copy is saturated while the pass device is in triode at 2.1 V, so it
       carries about 1/1750 of the load current, not 1/3000, and the clamp bites near 23 to 24 mA
       at slow, close to the 20 mA maximum.
     - margin
     - No resize: a wider sense raised the power-up overshoot at fast above 90 mV. An own row
       holds the load at which the output at 2.1 V falls 1% below its 20 mA value to 24 mA or
       more: 26.2, 30.6 and 34.3 mA.
     - ``load_margin`` (load_margin, every corner)
   * - 24
     - Comments that said a 1 ms ramp lifts start by nothing and that the clamp's limit is at
       60 mA by a 1/3000 ratio.
     - hygiene
     - Comments give the 1.05 V that a 1 ms ramp lifts start to at slow and the clamp's real ratio
       and onset.
     - read in the netlists
   * - 25
     - The slew boost's dead zone rests on its thresholds carrying 0.95 of the boost tail, a 5%
       current margin. Mismatch of a few percent could stop the boost from ever firing, or make it
       fire near balance.
     - margin
     - No change. The onsets with 30 mismatch samples at typical sit between 55.4 and 160.1 mV
       (source side) and 66.5 and 157.4 mV (sink side) as mean and 3 sigma, so the boost fires in
       every sample and none near balance (ea_dc in the results run of the README).
     - ``ea_dc`` (boost_up_onset, boost_down_onset, 30 samples)

Review of the drawn core, the model and the datasheet
-----------------------------------------------------

The drawn core, the model and the datasheet were read against the results run that preceded this
section, with the light-load loop gain read point by point at typical, an output short and a
30-sample stability run. Its findings are rows 26 to 31. Unless a row says otherwise, the figures in
the fix column are from the results run of the README (``.ci/run`` on a clean clone of commit
73266e1), with the core, the pass device, the load capacitor and the divider extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - Light-load phase margin on the extracted core: 47.2, 47.4 and 47.7 deg at typical, slow and
       fast, and 45.9 deg at mean - 3 sigma of 30 samples, with the pass device's gate wiring still
       an estimate. The loop crossed at 4.2 to 4.4 MHz, where its phase fell by about 1.3 deg per
       MHz.
     - margin; loses a row if the gate wiring grows
     - C1 from 1.5 to 0.7 pF, so its corner with x's 30 kohm sits above the crossover, Cm from 1 to
       1.7 pF and Cc from 5 to 6 pF. The margin is 56.8, 56.6 and 56.0 deg (typical, slow, fast)
       and 55.3 deg at mean - 3 sigma of 30 samples at typical, psrr_100k 30.5 dB at slow and the
       noise 30.3 uVrms at fast.
     - ``stability`` (phase_margin_light_design, 52 deg at every corner;
       phase_margin_light_mismatch, 50 deg at mean - 3 sigma of 30 samples), ``psrr``, ``noise``
   * - 27
     - pgood_fall_threshold at fast: 1.5977 V at mean - 3 sigma against 1.595 V. The comparator's
       delay reads the fall on the 10 us ramp about 10 mV below its static value at every corner.
     - margin
     - The pg_fall tap moved from unit 80 to unit 79.5, between two halves of unit 80, so the static
       fall is 1.630 V. The 30-sample mean reads 1.6182 to 1.6211 V, and the row spans 1.6089 to
       1.6300 V, which leaves 13.9 and 15.0 mV.
     - ``power`` (pgood_fall_centred, the mean within 4 mV of 1.620 V at every corner;
       pgood_fall_threshold)
   * - 28
     - Output shorted to vss at 3.6 V: 52 to 157 mA over the corners, because the gate clamp bounds
       only the source-gate voltage, and the output peaks at 2.15 to 2.7 V after the short is
       removed.
     - reliability
     - A current limit of its own block (``spice/eldrail_limit.spice``) with a sense finger beside
       the pass array. The short draws 43.7, 44.7 and 47.7 mA (slow, typical, fast), the output
       peaks at 1.844 V at most after the release and settles within 1% in 0.75 us at most, and
       power-good falls in the short and rises once after it. The limit's own loop has 66.5 deg or
       more at the short and 108 deg or more in a 20 ohm overload.
     - ``short`` (short_current, short_release_peak, short_release_settling, short_pgood_low,
       short_pgood_rises_once, limit_margin_short, limit_margin_overload), ``limit``
   * - 29
     - CI took 16 min 3 s and 101 CPU-minutes, and a pass device drawn as 300 separate fingers
       would put 300 devices into every transient of the 93 power and 93 dc runs.
     - margin
     - The pass device is 100 fingers of 30 um (row 36). ``.ci/run`` runs the regulator's
       configuration on all cores but one and the four drawn blocks' configurations one after
       another on the last. The results run took 18 min 2 s and 108.8 CPU-minutes for the whole of
       ``.ci/run``.
     - the README's record of the results run
   * - 30
     - The core gives every finger its own guard ring (153,854 um2, 316 fF of wiring on the gate).
       Drawn the same way, the pass device would multiply its area and the gate's wiring.
     - margin
     - The pass device is four units of shared diffusion from Magic's generator in two rows, with
       the sense finger in a unit of its own beside them, 3,856 um2 in all. Its gate wiring is
       362 fF, 18 fF of it to vss, against the 0.5 pF and 50 ohm estimated before. pass_drop is
       0.109 V at slow.
     - ``signoff/eldrail_pass.toml`` (pass_drop, DRC, LVS), ``stability`` on the extracted blocks
   * - 31
     - The open own rows ea_source, ea_sink and pgood_fall_delay had attempts only in the design
       notes, so nothing told them from work not yet tried.
     - hygiene
     - Each row has ``out_of_reach`` with three records under ``doc/attempts/``, one an attempt.
       The results run notes each as unmet and recorded as out of reach. ``signoff run
       --release`` was not run.
     - ``signoff run signoff/eldrail.toml``

Review of the plan beyond the specification
-------------------------------------------

Rows 32 to 36 come from the reading of the plan for the modes and the drawn blocks that follow the
specification. Rows 32 and 33 concern the enable and the drawn comparator. Both are answered with
the enable, and row 33's drawn comparator is answered when it is drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - Enable rows at 20 mA with a current-source load: with the pass gate at vin the source drives
       the output two diode drops below ground through the wells of M5 and M6.
     - loses the enable rows
     - Every bench in which en is low or goes low loads the output with a resistor: 90 ohm in
       ``enable`` and ``enable_pulse``, 1 Mohm in ``discharge`` and 18 kohm in ``enable_powerup``.
     - ``enable``, ``enable_pulse``, ``discharge``, ``enable_powerup``, every corner
   * - 33
     - Power-good fall with the comparator drawn: about 3 mV of threshold for each 10 ns of delay,
       and 30 to 40 fF on o1 would add 6 to 8 ns.
     - margin
     - The centring of row 27 is done. The hold with en low acts through the comparator's bias
       line: the bias block is held off, so ib_pg carries no current, and nothing is added to the
       comparator or in series with its output stage. Power-good falls 0.16 to 0.25 us after en
       at 3.6 V. The drawn comparator and o1's wiring are answered when the comparator is drawn.
     - ``enable`` (shutdown_pgood_fall, shutdown_pgood_low); ``power`` with the comparator
       extracted, when it is
   * - 34
     - A limit referred to the bias current alone spreads 1.9 to 1 over the corners against a 2 to
       1 window, and a 1/0.5 um sense copy moves its share with the gate drive.
     - loses the short-circuit rows
     - The trip current is a copy of 1.2 V across 1 Mohm of res_high_po, through a one-stage buffer
       because vref comes through 10 kohm, and the sense device is a whole 30 um finger of the
       array. With the buffer and the reference counted the ground current is 113.9 uA at typical.
     - ``short``, ``limit``, ``iq`` (ground_current)
   * - 35
     - Capacitance-only extraction drops the straps' resistance, so the pass device's drop and
       load_margin read optimistic, and a series-resistance row on the load capacitor cannot fail.
     - margin
     - ``layout/eldrail_pass.py`` computes the straps from the drawing (30.6 and 37.2 mohm, 0.61
       and 0.74 mV at 20 mA) and stops unless ``spice/eldrail.spice`` carries them as lumped
       resistors. load_margin is 27.7 mA at slow. ``layout/eldrail_cout.py`` prints an estimate of
       the load capacitor's series resistance, 0.23 ohm, and its row is the capacitance.
     - ``signoff/eldrail_pass.toml`` (pass_drop), ``load_margin``,
       ``signoff/eldrail_cout.toml`` (cout_capacitance)
   * - 36
     - CI once every block is extracted: 300 pass fingers as devices, each dc point five times
       slower than on the schematic, and DRC, LVS and extraction of more blocks.
     - margin
     - A slow-corner power run was timed with the pass device as a schematic and extracted: 31.3
       and 51.2 s for ``signoff sim`` and 21.0 and 30.7 s for ngspice alone, with 26% more
       instructions counted by valgrind. 300 separate 10 um fingers had taken 45 s of ngspice
       against 21.6 s for 100 of 30 um (the deck of that run with the fingers written out), so
       the array is 100 fingers of 30 um. The analog configurations run beside the regulator's.
     - the README's record of the results run

Review of the current limit
---------------------------

The current limit, the sense finger, the bias block's new output and the short bench were given to
a fresh helper to review by reading, with single operating points and short runs of its own on the
schematic. Its findings are rows 37 to 40. After the review, the first CI run showed the limit
acting on the power-up ramp (``doc/design_notes.rst``), and the trip path was rebuilt: the sense
current is mirrored by a quarter onto a compare node that a pmos copy of the reference feeds. The
figures in the fix column are from the results run of the README, on that rebuilt circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - Slow, 3.6 V, output in regulation: the limit acted at 27.3, 26.3 and 25.3 mA at -40, 27 and
       85 C, while the short drew 41 mA. With the output held at 1.8 V the sense finger sees the
       pass device's own voltages, and in a short it reads low. One of 20 mismatch samples fell by
       1.7% at 24 mA.
     - margin; loses the 24 mA load margin under mismatch
     - The trip current was raised by a sixth and the gain into the gate to 1.5. The output falls
       by 0.0016% at most from 20 to 24 mA at 3.6 V and at -40 and 85 C, and by 0.0014% at most in
       30 mismatch samples at slow. The limit starts near 28.4 mA at slow and 85 C.
     - ``limit`` (limit_clear_of_load, limit_clear_of_load_mismatch)
   * - 38
     - The short bench injected the loop-break current on the other side of the probe from the
       voltage it read, so its margins read about 100 deg at 1.3 to 1.5 GHz whatever the circuit.
     - both margin rows void
     - The current goes into the node that is read, as in the stability bench. The margin is 66.5
       to 68.7 deg at the short, crossing at 30 to 37 MHz, and 108 to 114 deg in the overload. The
       loop break stands for a row on the ringing of the 20 ohm step: it gives a margin at each
       operating point of the limit, where a count of ringing periods would only pass or fail. The
       bench also runs the step into the overload and back with 1 us edges and prints its
       settling within 1% (1.0 us at every corner).
     - ``short`` (limit_margin_short, limit_margin_overload)
   * - 39
     - Figures of the short quoted for slow were taken at the slow corner's own 2.1 V, not at the
       rows' 3.6 V.
     - hygiene
     - Every short and limit figure in the documents is taken with the rows' 3.6 V in force.
     - read in the documents
   * - 40
     - The sense finger's current, 1% of the load, flows to vss: about 200 uA at 20 mA, which no
       row sees because ground_current is taken at 0.1 mA.
     - note
     - Stated in the datasheet. The ground current at 20 mA and 3.6 V is 346 to 411 uA over the
       corners at -40 and 85 C.
     - ``limit`` prints ground_20ma_ua

Shutdown current
----------------

Row 45 comes from the review of the current limit and the drawn power path, which ran the limit
block alone at fast, 85 C and 3.6 V. Row 48 comes from the review of the plan for input steps and
the enable, which ran a copy of the design with ideal switches for what en low does. Both are
answered by the enable block and the switches that its lines drive. The figures are from the
``enable`` bench at 3.6 V with the core, the pass device, the load capacitor and the divider
extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - Shutdown at fast, 85 C and 3.6 V: with its tail current gone, the limit's buffer leaves
       drive at 1.51 V, and its reference source and 1 Mohm path draw 4.4 uA from vin.
     - loses the shutdown row
     - A pmos from vin to drive, on the line on, holds drive at vin with en low, so the reference
       source, its copy and the trip are off. Nothing else in the limit changed.
     - ``enable`` (shutdown_current: 0.08 to 0.10 uA at the three corners)
   * - 48
     - With only the first listed actions, the input current decays as about 1/t after en falls
       (2.3 uA 9 us after, 0.37 uA 79 us after), because bias_fold creeps up its diode chain and
       the folding sources, boost feed and cascodes conduct until it gets there. A row read early
       fails a circuit that settles, and one read late needs a long run.
     - a row whose verdict is its timing
     - The amplifier's bias_fold and bias_pcascode are held at vin, bias_ncascode and start at
       vss, the bias's mirror gates are held off, its kick is held at vss and its start-up stack
       is cut at its source. The row reads 20 to 30 us after en falls, and the bench prints the
       input current 40 to 49 us after as well.
     - ``enable`` (shutdown_current, shutdown_late_ua)

Restart after a power-down
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 49
     - Restart 1 to 10 us after a power-down: charged nodes let power-good rise twice or outside
       its window.
     - loses rows
     - A power-down clear, powered from a held capacitor, resets them below an nmos threshold of
       input.
     - ``power_cycle``, restart rows
