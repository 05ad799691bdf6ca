pgood_fall_delay: short output sink
===================================

A 0.5 um long sink on o2 with 5 uA tails and 8 fF from o2 to the mirror gate gave 7.1, 12.1 and
2.7 ns at typical, slow and fast. The short sink draws far more than its ratio at 3.3 V, so the
comparator took 21 uA at typical and 26 uA at fast, and the static fall rose to 1.645 V at fast,
the top of pgood_fall_threshold's window before any mismatch. It was dropped.

Run: ``signoff sim signoff/eldrail.toml pgood_block`` at the three corners on the schematic of commit
b6e1d22, recorded in ``doc/design_notes.rst`` ("Comparator delay with a short sink").
