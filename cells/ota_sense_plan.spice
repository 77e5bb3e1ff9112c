* First OTA of the plan: DTMOS pair, DTMOS pfet diodes with copies
.subckt {cell} INP INN FB OUTP OUTN VDD VSS NB
* Pair, bodies on their gates, and tail
XM1 D1 INP S INP sky130_fd_pr__nfet_01v8_lvt W={w_pair} L={l_pair} AD='{w_pair}*0.29' AS='{w_pair}*0.29' PD='2*({w_pair}+0.29)' PS='2*({w_pair}+0.29)'
XM2 D2 INN S INN sky130_fd_pr__nfet_01v8_lvt W={w_pair} L={l_pair} AD='{w_pair}*0.29' AS='{w_pair}*0.29' PD='2*({w_pair}+0.29)' PS='2*({w_pair}+0.29)'
XT S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_tail} L={l_tail} AD='{w_tail}*0.29' AS='{w_tail}*0.29' PD='2*({w_tail}+0.29)' PS='2*({w_tail}+0.29)'
* pfet diodes and their copies, each side in one well tied to its gate
XP1 D1 D1 VDD D1 sky130_fd_pr__pfet_01v8_lvt W={w_pref} L={l_pref} AD='{w_pref}*0.29' AS='{w_pref}*0.29' PD='2*({w_pref}+0.29)' PS='2*({w_pref}+0.29)'
XP2 D2 D2 VDD D2 sky130_fd_pr__pfet_01v8_lvt W={w_pref} L={l_pref} AD='{w_pref}*0.29' AS='{w_pref}*0.29' PD='2*({w_pref}+0.29)' PS='2*({w_pref}+0.29)'
XP1F FB D1 VDD D1 sky130_fd_pr__pfet_01v8_lvt W={w_pout} L={l_pout} AD='{w_pout}*0.29' AS='{w_pout}*0.29' PD='2*({w_pout}+0.29)' PS='2*({w_pout}+0.29)'
XP2N N2 D2 VDD D2 sky130_fd_pr__pfet_01v8_lvt W={w_pout} L={l_pout} AD='{w_pout}*0.29' AS='{w_pout}*0.29' PD='2*({w_pout}+0.29)' PS='2*({w_pout}+0.29)'
XP1N N1 D1 VDD D1 sky130_fd_pr__pfet_01v8_lvt W={w_pout} L={l_pout} AD='{w_pout}*0.29' AS='{w_pout}*0.29' PD='2*({w_pout}+0.29)' PS='2*({w_pout}+0.29)'
* nfet mirrors: the feedback sink and the copy outputs
XN2 N2 N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_nref} L={l_nref} AD='{w_nref}*0.29' AS='{w_nref}*0.29' PD='2*({w_nref}+0.29)' PS='2*({w_nref}+0.29)'
XN2F FB N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_nout} L={l_nout} AD='{w_nout}*0.29' AS='{w_nout}*0.29' PD='2*({w_nout}+0.29)' PS='2*({w_nout}+0.29)'
XN2C OUTP N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_nout} L={l_nout} AD='{w_nout}*0.29' AS='{w_nout}*0.29' PD='2*({w_nout}+0.29)' PS='2*({w_nout}+0.29)'
XN1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_nref} L={l_nref} AD='{w_nref}*0.29' AS='{w_nref}*0.29' PD='2*({w_nref}+0.29)' PS='2*({w_nref}+0.29)'
XN1C OUTN N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_nout} L={l_nout} AD='{w_nout}*0.29' AS='{w_nout}*0.29' PD='2*({w_nout}+0.29)' PS='2*({w_nout}+0.29)'
* Diode loads of the copy outputs
XLP OUTP OUTP VDD OUTP sky130_fd_pr__pfet_01v8_lvt W={w_load} L={l_load} AD='{w_load}*0.29' AS='{w_load}*0.29' PD='2*({w_load}+0.29)' PS='2*({w_load}+0.29)'
XLN OUTN OUTN VDD OUTN sky130_fd_pr__pfet_01v8_lvt W={w_load} L={l_load} AD='{w_load}*0.29' AS='{w_load}*0.29' PD='2*({w_load}+0.29)' PS='2*({w_load}+0.29)'
.ends
