include = "tests/cases/characteristics/limits.toml"

[[bench]]
name = "amp"
deck = "benches/amp.sp"

[[bench]]
name = "step"
deck = "benches/step.sp"

[[bench]]
name = "ea_block"
deck = "benches/ea_block.sp"

[[bench]]
name = "bias_start"
deck = "benches/bias_start.sp"

[[spec]]
name = "margin"
figure = "step.pm_deg"
min = 45
unit = "deg"
stretch = true
about = "phase margin"

[[spec]]
name = "gain"
figure = "ea_block.gain_db"
min = 60
unit = "dB"
about = "amplifier gain"

[[spec]]
name = "startup"
figure = "bias_start.settle_us"
max = 10
unit = "us"
at = {ramp_us = [1, 1000]}
about = "bias start-up"

[[spec]]
name = "rises"
figure = "step.rises"
min = 1
max = 1
about = "rising edges"
