# A kit with no models
kind = "analog"
kit = "nokit"

[[corner]]
name = "tt_027C_0v80"
process = "tt"
vdd = 0.8
temp = 27
