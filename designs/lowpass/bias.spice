* Filter bias settings in A, written by susize size lowpass from designs/lowpass/targets.tcl
.param resistance = 20e6 capacitance = 15e-12
.param ib1_lowest = 4.96e-11 ib2_lowest = 0.2e-9 ib3_lowest = 8.4e-09
.param ib1_middle = 1.69e-09 ib2_middle = 0.2e-9 ib3_middle = 8.4e-09
.param ib1_highest = 2.07e-09 ib2_highest = 0.2e-9 ib3_highest = 8.4e-09
