* Capacitor multiplier
.subckt {cell} X REF VDD VSS IB1 IB2 IB3
* Base capacitor from X to Y
XC X Y sky130_fd_pr__cap_mim_m3_1 W={c_w} L={c_l} m={c_units}
* First bias reference: two sink stacks in parallel, so that each sink carries half of IB1
XB1A1 IB1 IB1 B1A1 VSS sky130_fd_pr__nfet_01v8_lvt W={w_bias1} L={l_bias1} AD='{w_bias1}*0.29' AS='{w_bias1}*0.29' PD='2*({w_bias1}+0.29)' PS='2*({w_bias1}+0.29)'
XB1A2 B1A1 IB1 B1A2 VSS sky130_fd_pr__nfet_01v8_lvt W={w_bias1} L={l_bias1} AD='{w_bias1}*0.29' AS='{w_bias1}*0.29' PD='2*({w_bias1}+0.29)' PS='2*({w_bias1}+0.29)'
XB1A3 B1A2 IB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_bias1} L={l_bias1} AD='{w_bias1}*0.29' AS='{w_bias1}*0.29' PD='2*({w_bias1}+0.29)' PS='2*({w_bias1}+0.29)'
XB1B1 IB1 IB1 B1B1 VSS sky130_fd_pr__nfet_01v8_lvt W={w_bias1} L={l_bias1} AD='{w_bias1}*0.29' AS='{w_bias1}*0.29' PD='2*({w_bias1}+0.29)' PS='2*({w_bias1}+0.29)'
XB1B2 B1B1 IB1 B1B2 VSS sky130_fd_pr__nfet_01v8_lvt W={w_bias1} L={l_bias1} AD='{w_bias1}*0.29' AS='{w_bias1}*0.29' PD='2*({w_bias1}+0.29)' PS='2*({w_bias1}+0.29)'
XB1B3 B1B2 IB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_bias1} L={l_bias1} AD='{w_bias1}*0.29' AS='{w_bias1}*0.29' PD='2*({w_bias1}+0.29)' PS='2*({w_bias1}+0.29)'
* Second bias reference
XB2 IB2 IB2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_bias2} L={l_bias2} AD='{w_bias2}*0.29' AS='{w_bias2}*0.29' PD='2*({w_bias2}+0.29)' PS='2*({w_bias2}+0.29)'
* Third bias reference, five devices
XB31 IB3 IB3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_bias3} L={l_bias3} AD='{w_bias3}*0.29' AS='{w_bias3}*0.29' PD='2*({w_bias3}+0.29)' PS='2*({w_bias3}+0.29)'
XB32 IB3 IB3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_bias3} L={l_bias3} AD='{w_bias3}*0.29' AS='{w_bias3}*0.29' PD='2*({w_bias3}+0.29)' PS='2*({w_bias3}+0.29)'
XB33 IB3 IB3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_bias3} L={l_bias3} AD='{w_bias3}*0.29' AS='{w_bias3}*0.29' PD='2*({w_bias3}+0.29)' PS='2*({w_bias3}+0.29)'
XB34 IB3 IB3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_bias3} L={l_bias3} AD='{w_bias3}*0.29' AS='{w_bias3}*0.29' PD='2*({w_bias3}+0.29)' PS='2*({w_bias3}+0.29)'
XB35 IB3 IB3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_bias3} L={l_bias3} AD='{w_bias3}*0.29' AS='{w_bias3}*0.29' PD='2*({w_bias3}+0.29)' PS='2*({w_bias3}+0.29)'
* The three OTAs and the bias of the folded third
XS REF Y P1 N1 VDD VSS IB1 IB2 {sense}
XG P1 N1 N2 P2 REF VDD VSS IB2 IB2 {gain}
XO P2 N2 X PB PC NW VDD VSS IB3 {out}
XB PB PC NW VDD VSS IB3 {bias}
.ends
