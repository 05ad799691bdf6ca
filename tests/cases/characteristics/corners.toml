[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 2.1
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = 85
