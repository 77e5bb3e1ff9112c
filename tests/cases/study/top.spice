* Area test: top cell
.subckt top A B VDD VSS
XC A B sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=3
X1 A B VDD VSS inner
X2 A B VDD VSS inner
.ends
