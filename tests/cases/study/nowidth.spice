* Area test: a transistor without a width
.subckt nowidth A VSS
XN A A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4
.ends
