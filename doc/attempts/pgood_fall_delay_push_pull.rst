pgood_fall_delay: push-pull second stage with w/l 1.5 input devices
===================================================================

o2's fixed sink became an nmos mirror fed by a copy of the second stage, and the input devices went
to w/l 1.5 at the same area. The fall delay became 15.8, 18.0 and 14.2 ns at typical, slow and fast,
against 10 ns. The static fall moved up to 1.6371 V at fast, and the comparator drew 11.7 uA at
typical and 13.5 uA at fast. A 1 um long copy cut the draw to 5.7 uA and raised the delay to 34.3 ns.
The change was not kept.

Run: ``signoff sim signoff/eldrail.toml pgood_block`` at the three corners on the schematic of commit
bc2b334, recorded in ``doc/design_notes.rst`` ("Push-pull second stage with w/l 1.5 input devices").
