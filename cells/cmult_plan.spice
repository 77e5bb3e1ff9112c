* Capacitor multiplier of the plan
.subckt {cell} X REF VDD VSS IB1 IB2 IB3
XC X Y sky130_fd_pr__cap_mim_m3_1 W={c_w} L={c_l} m={c_units}
* Bias references
XB1 IB1 IB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_bias1} L={l_bias1} AD='{w_bias1}*0.29' AS='{w_bias1}*0.29' PD='2*({w_bias1}+0.29)' PS='2*({w_bias1}+0.29)'
XB2 IB2 IB2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_bias2} L={l_bias2} AD='{w_bias2}*0.29' AS='{w_bias2}*0.29' PD='2*({w_bias2}+0.29)' PS='2*({w_bias2}+0.29)'
XB31 IB3 IB3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_bias3} L={l_bias3} AD='{w_bias3}*0.29' AS='{w_bias3}*0.29' PD='2*({w_bias3}+0.29)' PS='2*({w_bias3}+0.29)'
XB32 IB3 IB3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_bias3} L={l_bias3} AD='{w_bias3}*0.29' AS='{w_bias3}*0.29' PD='2*({w_bias3}+0.29)' PS='2*({w_bias3}+0.29)'
XB33 IB3 IB3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_bias3} L={l_bias3} AD='{w_bias3}*0.29' AS='{w_bias3}*0.29' PD='2*({w_bias3}+0.29)' PS='2*({w_bias3}+0.29)'
XB34 IB3 IB3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_bias3} L={l_bias3} AD='{w_bias3}*0.29' AS='{w_bias3}*0.29' PD='2*({w_bias3}+0.29)' PS='2*({w_bias3}+0.29)'
XB35 IB3 IB3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_bias3} L={l_bias3} AD='{w_bias3}*0.29' AS='{w_bias3}*0.29' PD='2*({w_bias3}+0.29)' PS='2*({w_bias3}+0.29)'
* The three OTAs, the first holding Y at REF
XS REF Y Y P1 N1 VDD VSS IB1 {sense}
XG P1 N1 P2 N2 VDD VSS IB2 {gain}
XO P2 N2 X VDD VSS IB3 {out}
.ends
