# Typical and slow cold corners
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_027C_0v80"
process = "tt"
vdd = 0.8
temp = 27

[[corner]]
name = "ss_n40C_0v72"
process = "ss"
vdd = 0.72
temp = -40
