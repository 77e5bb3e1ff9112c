# A supply without a digit before its point

[[corner]]
name = "tt_027C_0v80"
process = "tt"
vdd = .8
temp = 27
