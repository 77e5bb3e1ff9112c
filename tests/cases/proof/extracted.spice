* cmult, extracted by Magic
.subckt cmult X REF VDD VSS IB1 IB2 IB3
X0 X Y sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X1 Y X sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X2 X Y sky130_fd_pr__cap_mim_m3_1 w=10
+ l=10 m=3
X3 X VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X4 XS_VG IB1 XS_SF1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.52 l=20
X5 Y REF XS_FB REF sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
Cw0 X Y 1.2e-15
Cw1 X VSS 3.4e-15
Rw0 X XO_OUT 2.5
.ends cmult
