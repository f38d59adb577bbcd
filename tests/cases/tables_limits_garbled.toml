# Corners with a garbled temperature (ss_cold)

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "tt_cold"
process = "tt"
vdd = 1.2
temp = -40

[[corner]]
name = "tt_hot"
process = "tt"
vdd = 1.2
temp = 85

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40 C

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.2
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.2
temp = 85
