include = "tests/cases/characteristics/corners.toml"

[[spec]]
name = "offset"
figure = "amp.offset_mv"
min = -9
max = 9
unit = "mV"
samples = 30
statistic = "3sigma"
corners = ["typical"]
about = "input offset, mean and 3 sigma"

[[spec]]
name = "settling"
figure = "step.settle_us"
max = 3
unit = "us"
about = "settling after a load step"

[[spec]]
name = "agreement"
figure = "model.error_mv"
max = 20
unit = "mV"
about = "model against transistors"
