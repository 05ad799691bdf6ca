ea_sink: narrower slew-boost dead zone
======================================

The boost thresholds were set to carry less of the boost tail, so that the boost acts from about
50 mV of input error instead of about 100 mV and would add its current at the 100 mV of the
ea_sink row. The boost then fired up and down in turn while the output came into regulation, and
powerup_overshoot reached 237 mV at slow (759 mV at typical with a still narrower zone) against
90 mV. The amplifier's own current at 100 mV was not recorded in that run. The dead zone went back
to about 100 mV.

Run: ``signoff sim signoff/eldrail.toml power`` at slow and typical on the schematic of commit
6dca51b, recorded in ``doc/design_notes.rst`` ("Slew boost during the power-up ramp").
