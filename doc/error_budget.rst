Error budget
============

The output must stay within 1.8 V +/- 36 mV, mean +/- 3 sigma of mismatch, over 0.1 to 20 mA,
2.1 to 3.6 V and every corner. There is no trim, so every term below is untrimmed. Systematic
terms are added and random terms are taken as a root sum of squares.

The planned figures come from the architecture. The simulated figures are from the schematic, in
the ``signoff run`` of ``signoff/eldrail.toml`` recorded in the README (the ``dc`` bench at the
three corners, 30 mismatch samples each), and from the amplifier's own bench
``benches/ea_block.sp`` run with 30 mismatch samples at typical.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Source
     - Planned (mV)
     - Simulated (mV)
     - How the simulated figure was found
   * - Amplifier offset, 3 sigma at the output
     - 13.5
     - 8.3
     - 1.85 mV input-referred sigma (ea_block, 30 samples, typical), times 1.5 and 3
   * - Divider ratio mismatch, 3 sigma
     - 4
     - not separated
     - the whole circuit's random spread, 8.0 to 8.3 mV at 3 sigma (dc, 30 samples at each
       corner), is within sampling error of the amplifier's offset alone
   * - Amplifier offset and finite loop gain, systematic
     - 6.3
     - 0.6
     - output at 3.3 V and 10 mA without mismatch, 1.8004 to 1.8006 V over the corners
   * - Load regulation, 0.1 to 20 mA
     - 5
     - 4.3
     - 214 uV/mA at fast, 12 uV/mA at typical (load_reg_uv_per_ma)
   * - Line regulation, 2.1 to 3.6 V
     - 3
     - 2.5
     - at fast, 0.5 mV at typical and slow (line_reg_mv)
   * - Temperature, -40 to 85 C
     - 3
     - 0.2
     - spread of the nominal output between the slow (-40 C) and fast (85 C) corners, which
       also carries the process corner
   * - Mismatch samples' mean shift
     - 0
     - 1.3
     - the 30-sample mean sits 1.3 mV above the nominal run at every corner
   * - Total, systematic
     - 17.3
     - 8.9
     -
   * - Total, random 3 sigma
     - 14.1
     - 8.3
     -

The worst case is therefore about 17 mV against the 36 mV allowed. The ``dc`` rows confirm it
directly: the lowest mean - 3 sigma is 1.793 V and the highest mean + 3 sigma is 1.8134 V, both at
the corners named in the results table of the README.

Load regulation at the fast corner is the largest systematic term. It comes from the amplifier's
lower gain at 85 C with the gate low (0.82 V at 20 mA), and it also misses the 50 uV/mA stretch
goal there.
