Error budget
============

The output must stay within 1.8 V +/- 36 mV, mean +/- 3 sigma of mismatch, over 0.1 to 20 mA,
2.1 to 3.6 V and every corner. There is no trim, so every term below is untrimmed. Systematic
terms are added and random terms are taken as a root sum of squares.

The planned figures come from the architecture. The simulated figures are from the extracted core:
the whole regulator with ``eldrail_core`` extracted from its layout and the other blocks schematic,
in the results run recorded in the README (``.ci/run`` on a clean clone of commit 9a31bb4, whose
``signoff run`` of ``signoff/eldrail.toml`` ran the ``dc`` bench at the three corners, nominal and
with 30 mismatch samples each). The amplifier's offset is from its own bench ``benches/ea_dc.sp``
(schematic of the amplifier alone) with 30 mismatch samples at typical in the same run.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Source
     - Planned (mV)
     - Simulated (mV)
     - How the simulated figure was found
   * - Amplifier offset, 3 sigma at the output
     - 13.5
     - 10.8
     - 2.41 mV input-referred sigma (ea_dc, 30 samples, typical), times 1.5 and 3
   * - Divider ratio mismatch, 3 sigma
     - 4
     - not separated
     - the whole circuit's random spread, 11.3 to 11.5 mV at 3 sigma (sigma 3.77 to 3.84 mV,
       dc, 30 samples at each corner), is within sampling error of the amplifier's offset alone
   * - Amplifier offset and finite loop gain, systematic
     - 6.3
     - 1.1
     - nominal output at 3.6 V and 20 mA, 1.8010 to 1.8011 V over the corners (vout_3v6_20ma)
   * - Load regulation, 0.1 to 20 mA
     - 5
     - 0.5
     - 26.4 uV/mA at fast, 24.8 uV/mA at typical (load_reg_uv_per_ma)
   * - Line regulation, 2.1 to 3.6 V
     - 3
     - 1.3
     - at slow, 1.0 mV at typical and 0.9 mV at fast (line_reg_mv)
   * - Temperature, -40 to 85 C
     - 3
     - 0.5
     - spread of the nominal output between the slow (-40 C) and fast (85 C) corners, which
       also carries the process corner
   * - Mismatch samples' mean shift
     - 0
     - 0.2
     - the 30-sample mean sits 0.2 mV below the nominal run at every corner
   * - Total, systematic
     - 17.3
     - 3.6
     -
   * - Total, random 3 sigma
     - 14.1
     - 11.5
     -

The worst case is therefore about 15 mV against the 36 mV allowed. The ``dc`` rows confirm it
directly: the lowest mean - 3 sigma is 1.7881 V (slow) and the highest mean + 3 sigma is 1.8127 V
(fast).

The amplifier's offset is the largest term. Its 30-sample mean is 1.14 mV against 0.07 mV in the
nominal run, 2.4 standard errors of a 30-sample mean (2.41 mV / sqrt(30) = 0.44 mV); the dc bench's
own samples, with other draws, sit 0.2 mV below their nominal run. Load regulation at fast, the
largest systematic term of the first circuit at 214 uV/mA, is now 26.4 uV/mA; no run here separates
which of the amplifier's changes since then brought it down.
