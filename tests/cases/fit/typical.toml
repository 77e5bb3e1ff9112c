# Typical corner only
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_027C_0v80"
process = "tt"
vdd = 0.8
temp = 27
