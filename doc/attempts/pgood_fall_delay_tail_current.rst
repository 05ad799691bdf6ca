pgood_fall_delay: more tail current
===================================

The comparator's tails went to 5 uA and its output sink to 4 uA. The fall delay became 19.0 ns at
typical against 10 ns. o1 still had to rise through the clamp's low current near balance, so it
moved little faster.

Run: ``signoff sim signoff/eldrail.toml pgood_block`` at typical on the schematic of commit b6e1d22,
recorded in ``doc/design_notes.rst`` ("Comparator delay with more tail current").
