* Low-pass filter
.subckt {cell} VIN VOUT VREF VDD VSS IB1 IB2 IB3
* Resistors, each a chain of xhigh_po segments
XR1 VIN A VSS {chain}
XR2 A B VSS {chain}
* Base capacitors: C1 from A to its multiplier's Y, C2 from B to its Y
XC1 A Y1 sky130_fd_pr__cap_mim_m3_1 W={c_w} L={c_l} m={c1_units}
XC2 B Y2 sky130_fd_pr__cap_mim_m3_1 W={c_w} L={c_l} m={c2_units}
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
* Bias of the folded OTAs, shared by both multipliers and the buffer
XFB PB PC NW VDD VSS IB3 {bias}
* C1's multiplier, referenced to VOUT
XS1 VOUT Y1 P11 N11 VDD VSS IB1 IB2 {sense}
XG1 P11 N11 N21 P21 VOUT VDD VSS IB2 IB2 {gain}
XO1 P21 N21 A PB PC NW VDD VSS IB3 {out}
* C2's multiplier, referenced to VREF
XS2 VREF Y2 P12 N12 VDD VSS IB1 IB2 {sense}
XG2 P12 N12 N22 P22 VREF VDD VSS IB2 IB2 {gain}
XO2 P22 N22 B PB PC NW VDD VSS IB3 {out}
* Output buffer
XBUF B VOUT PB PC NW VDD VSS IB3 {buffer}
.ends
