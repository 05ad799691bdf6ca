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
