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
