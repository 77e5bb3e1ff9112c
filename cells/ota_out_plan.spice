* Third OTA of the plan: DTMOS pair into DTMOS pfet mirrors, push-pull output
.subckt {cell} INP INN OUT VDD VSS NB
XM1 D1 INP S INP sky130_fd_pr__nfet_01v8_lvt W={w_pair} L={l_pair} AD='{w_pair}*0.29' AS='{w_pair}*0.29' PD='2*({w_pair}+0.29)' PS='2*({w_pair}+0.29)'
XM2 D2 INN S INN sky130_fd_pr__nfet_01v8_lvt W={w_pair} L={l_pair} AD='{w_pair}*0.29' AS='{w_pair}*0.29' PD='2*({w_pair}+0.29)' PS='2*({w_pair}+0.29)'
XT1 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_tail} L={l_tail} AD='{w_tail}*0.29' AS='{w_tail}*0.29' PD='2*({w_tail}+0.29)' PS='2*({w_tail}+0.29)'
XT2 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_tail} L={l_tail} AD='{w_tail}*0.29' AS='{w_tail}*0.29' PD='2*({w_tail}+0.29)' PS='2*({w_tail}+0.29)'
XT3 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_tail} L={l_tail} AD='{w_tail}*0.29' AS='{w_tail}*0.29' PD='2*({w_tail}+0.29)' PS='2*({w_tail}+0.29)'
XT4 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_tail} L={l_tail} AD='{w_tail}*0.29' AS='{w_tail}*0.29' PD='2*({w_tail}+0.29)' PS='2*({w_tail}+0.29)'
XT5 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_tail} L={l_tail} AD='{w_tail}*0.29' AS='{w_tail}*0.29' PD='2*({w_tail}+0.29)' PS='2*({w_tail}+0.29)'
* pfet mirrors, each in one well tied to its gate
XP1 D1 D1 VDD D1 sky130_fd_pr__pfet_01v8_lvt W={w_ref} L={l_ref} AD='{w_ref}*0.29' AS='{w_ref}*0.29' PD='2*({w_ref}+0.29)' PS='2*({w_ref}+0.29)'
XP2 D2 D2 VDD D2 sky130_fd_pr__pfet_01v8_lvt W={w_ref} L={l_ref} AD='{w_ref}*0.29' AS='{w_ref}*0.29' PD='2*({w_ref}+0.29)' PS='2*({w_ref}+0.29)'
XP1O OUT D1 VDD D1 sky130_fd_pr__pfet_01v8_lvt W={w_out} L={l_out} AD='{w_out}*0.29' AS='{w_out}*0.29' PD='2*({w_out}+0.29)' PS='2*({w_out}+0.29)'
XP2N DN D2 VDD D2 sky130_fd_pr__pfet_01v8_lvt W={w_out} L={l_out} AD='{w_out}*0.29' AS='{w_out}*0.29' PD='2*({w_out}+0.29)' PS='2*({w_out}+0.29)'
* nfet mirror that turns the second side into a sink at the output
XNR DN DN VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_nref} L={l_nref} AD='{w_nref}*0.29' AS='{w_nref}*0.29' PD='2*({w_nref}+0.29)' PS='2*({w_nref}+0.29)'
XNO OUT DN VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_nout} L={l_nout} AD='{w_nout}*0.29' AS='{w_nout}*0.29' PD='2*({w_nout}+0.29)' PS='2*({w_nout}+0.29)'
.ends
