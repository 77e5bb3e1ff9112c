* Second OTA of the plan: DTMOS pair into DTMOS pfet diode loads
.subckt {cell} INP INN OUTP OUTN VDD VSS NB
XM1 OUTN INP S INP sky130_fd_pr__nfet_01v8_lvt W={w_pair} L={l_pair} AD='{w_pair}*0.29' AS='{w_pair}*0.29' PD='2*({w_pair}+0.29)' PS='2*({w_pair}+0.29)'
XM2 OUTP INN S INN sky130_fd_pr__nfet_01v8_lvt W={w_pair} L={l_pair} AD='{w_pair}*0.29' AS='{w_pair}*0.29' PD='2*({w_pair}+0.29)' PS='2*({w_pair}+0.29)'
XT S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_tail} L={l_tail} AD='{w_tail}*0.29' AS='{w_tail}*0.29' PD='2*({w_tail}+0.29)' PS='2*({w_tail}+0.29)'
XL1 OUTN OUTN VDD OUTN sky130_fd_pr__pfet_01v8_lvt W={w_load} L={l_load} AD='{w_load}*0.29' AS='{w_load}*0.29' PD='2*({w_load}+0.29)' PS='2*({w_load}+0.29)'
XL2 OUTP OUTP VDD OUTP sky130_fd_pr__pfet_01v8_lvt W={w_load} L={l_load} AD='{w_load}*0.29' AS='{w_load}*0.29' PD='2*({w_load}+0.29)' PS='2*({w_load}+0.29)'
.ends
