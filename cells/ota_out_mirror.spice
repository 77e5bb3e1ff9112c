* Third OTA with DTMOS pfet mirrors
.subckt {cell} INP INN OUT VDD VSS NB
* Pair, bodies on the common source
XM1 D1 INP S S sky130_fd_pr__nfet_01v8_lvt W={w_pair} L={l_pair} AD='{w_pair}*0.29' AS='{w_pair}*0.29' PD='2*({w_pair}+0.29)' PS='2*({w_pair}+0.29)'
XM2 D2 INN S S sky130_fd_pr__nfet_01v8_lvt W={w_pair} L={l_pair} AD='{w_pair}*0.29' AS='{w_pair}*0.29' PD='2*({w_pair}+0.29)' PS='2*({w_pair}+0.29)'
* Tail, five devices beside the five of the third bias reference
XT1 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_tail} L={l_tail} AD='{w_tail}*0.29' AS='{w_tail}*0.29' PD='2*({w_tail}+0.29)' PS='2*({w_tail}+0.29)'
XT2 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_tail} L={l_tail} AD='{w_tail}*0.29' AS='{w_tail}*0.29' PD='2*({w_tail}+0.29)' PS='2*({w_tail}+0.29)'
XT3 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_tail} L={l_tail} AD='{w_tail}*0.29' AS='{w_tail}*0.29' PD='2*({w_tail}+0.29)' PS='2*({w_tail}+0.29)'
XT4 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_tail} L={l_tail} AD='{w_tail}*0.29' AS='{w_tail}*0.29' PD='2*({w_tail}+0.29)' PS='2*({w_tail}+0.29)'
XT5 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_tail} L={l_tail} AD='{w_tail}*0.29' AS='{w_tail}*0.29' PD='2*({w_tail}+0.29)' PS='2*({w_tail}+0.29)'
* pfet mirrors, each in one well tied to its gate, two devices in series
XP1R1 P1R1 D1 VDD D1 sky130_fd_pr__pfet_01v8_lvt W={w_ref} L={l_ref} AD='{w_ref}*0.29' AS='{w_ref}*0.29' PD='2*({w_ref}+0.29)' PS='2*({w_ref}+0.29)'
XP1R2 D1 D1 P1R1 D1 sky130_fd_pr__pfet_01v8_lvt W={w_ref} L={l_ref} AD='{w_ref}*0.29' AS='{w_ref}*0.29' PD='2*({w_ref}+0.29)' PS='2*({w_ref}+0.29)'
XP1O1 P1O1 D1 VDD D1 sky130_fd_pr__pfet_01v8_lvt W={w_out} L={l_out} AD='{w_out}*0.29' AS='{w_out}*0.29' PD='2*({w_out}+0.29)' PS='2*({w_out}+0.29)'
XP1O2 OUT D1 P1O1 D1 sky130_fd_pr__pfet_01v8_lvt W={w_out} L={l_out} AD='{w_out}*0.29' AS='{w_out}*0.29' PD='2*({w_out}+0.29)' PS='2*({w_out}+0.29)'
XP2R1 P2R1 D2 VDD D2 sky130_fd_pr__pfet_01v8_lvt W={w_ref} L={l_ref} AD='{w_ref}*0.29' AS='{w_ref}*0.29' PD='2*({w_ref}+0.29)' PS='2*({w_ref}+0.29)'
XP2R2 D2 D2 P2R1 D2 sky130_fd_pr__pfet_01v8_lvt W={w_ref} L={l_ref} AD='{w_ref}*0.29' AS='{w_ref}*0.29' PD='2*({w_ref}+0.29)' PS='2*({w_ref}+0.29)'
XP2O1 P2O1 D2 VDD D2 sky130_fd_pr__pfet_01v8_lvt W={w_out} L={l_out} AD='{w_out}*0.29' AS='{w_out}*0.29' PD='2*({w_out}+0.29)' PS='2*({w_out}+0.29)'
XP2O2 DN D2 P2O1 D2 sky130_fd_pr__pfet_01v8_lvt W={w_out} L={l_out} AD='{w_out}*0.29' AS='{w_out}*0.29' PD='2*({w_out}+0.29)' PS='2*({w_out}+0.29)'
* nfet mirror that turns the second side into a sink at the output
XNR1 DN DN NR1 VSS sky130_fd_pr__nfet_01v8_lvt W={w_nref} L={l_nref} AD='{w_nref}*0.29' AS='{w_nref}*0.29' PD='2*({w_nref}+0.29)' PS='2*({w_nref}+0.29)'
XNR2 NR1 DN VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_nref} L={l_nref} AD='{w_nref}*0.29' AS='{w_nref}*0.29' PD='2*({w_nref}+0.29)' PS='2*({w_nref}+0.29)'
XNO1 OUT DN NO1 VSS sky130_fd_pr__nfet_01v8_lvt W={w_nout} L={l_nout} AD='{w_nout}*0.29' AS='{w_nout}*0.29' PD='2*({w_nout}+0.29)' PS='2*({w_nout}+0.29)'
XNO2 NO1 DN VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_nout} L={l_nout} AD='{w_nout}*0.29' AS='{w_nout}*0.29' PD='2*({w_nout}+0.29)' PS='2*({w_nout}+0.29)'
.ends
