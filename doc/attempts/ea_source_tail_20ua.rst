ea_source: 20 uA tail
=====================

A 20 uA tail gave 14.5, 16.4 and 13.0 uA at typical, slow and fast, still under 20 uA, and the
light-load phase margin fell to 32.1 to 33.9 degrees (stability, three corners), under the
specification's 45 degrees. The tail went back to 15 uA.

Run: ``signoff sim signoff/eldrail.toml ea_block stability`` at the three corners on the schematic of
commit 67cd281, recorded in ``doc/design_notes.rst`` ("Amplifier output current with a 20 uA tail").
