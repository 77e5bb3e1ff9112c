* Common-mode amplifier
.subckt {cell} A B OUT VDD VSS NB
* DTMOS pair, for headroom at the cold corners with REF moved down
XA D A S A sky130_fd_pr__nfet_01v8_lvt W={w_pair} L={l_pair} AD='{w_pair}*0.29' AS='{w_pair}*0.29' PD='2*({w_pair}+0.29)' PS='2*({w_pair}+0.29)'
XB OUT B S B sky130_fd_pr__nfet_01v8_lvt W={w_pair} L={l_pair} AD='{w_pair}*0.29' AS='{w_pair}*0.29' PD='2*({w_pair}+0.29)' PS='2*({w_pair}+0.29)'
XT S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_tail} L={l_tail} AD='{w_tail}*0.29' AS='{w_tail}*0.29' PD='2*({w_tail}+0.29)' PS='2*({w_tail}+0.29)'
* DTMOS pfet mirror in one well tied to its gate
XPR D D VDD D sky130_fd_pr__pfet_01v8_lvt W={w_mirror_ref} L={l_mirror_ref} AD='{w_mirror_ref}*0.29' AS='{w_mirror_ref}*0.29' PD='2*({w_mirror_ref}+0.29)' PS='2*({w_mirror_ref}+0.29)'
XPO OUT D VDD D sky130_fd_pr__pfet_01v8_lvt W={w_mirror_out} L={l_mirror_out} AD='{w_mirror_out}*0.29' AS='{w_mirror_out}*0.29' PD='2*({w_mirror_out}+0.29)' PS='2*({w_mirror_out}+0.29)'
.ends
