* Area test: inner cell
.subckt inner A B VDD VSS
XN A B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 AD='2*0.29' AS='2*0.29' PD='2*(2+0.29)' PS='2*(2+0.29)'
XP A B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 m=2
.ends
