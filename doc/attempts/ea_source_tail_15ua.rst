ea_source: 15 uA tail
=====================

The amplifier's tail went from 11 to 15 uA, because below the slew boost's dead zone only the tail
drives out. ea_source became 10.9, 12.3 and 9.8 uA at typical, slow and fast (from 8.0, 9.1 and
7.2 uA), against 20 uA. The tail was kept at 15 uA, since it also raised psrr_100k at slow.

Run: ``signoff sim signoff/eldrail.toml ea_block`` at the three corners on the schematic of commit
67cd281, recorded in ``doc/design_notes.rst`` ("Amplifier output current with a 15 uA tail").
