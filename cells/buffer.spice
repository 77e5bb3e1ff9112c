* Output buffer, a folded OTA in unity gain
.subckt {cell} IN OUT PB PC NW VDD VSS NB
* DTMOS pair, each device in its own isolated p-well with its body on its gate
XM1 D1 IN S IN sky130_fd_pr__nfet_01v8_lvt W={w_pair} L={l_pair} AD='{w_pair}*0.29' AS='{w_pair}*0.29' PD='2*({w_pair}+0.29)' PS='2*({w_pair}+0.29)'
XM2 D2 OUT S OUT sky130_fd_pr__nfet_01v8_lvt W={w_pair} L={l_pair} AD='{w_pair}*0.29' AS='{w_pair}*0.29' PD='2*({w_pair}+0.29)' PS='2*({w_pair}+0.29)'
* Tail, two devices beside the five of the third bias reference
XT1 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_tail} L={l_tail} AD='{w_tail}*0.29' AS='{w_tail}*0.29' PD='2*({w_tail}+0.29)' PS='2*({w_tail}+0.29)'
XT2 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_tail} L={l_tail} AD='{w_tail}*0.29' AS='{w_tail}*0.29' PD='2*({w_tail}+0.29)' PS='2*({w_tail}+0.29)'
* pfet current sources in the well NW, one unit of four in series a side
XS1A S1A PB VDD NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XS1B S1B PB S1A NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XS1C S1C PB S1B NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XS1D D1 PB S1C NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XS2A S2A PB VDD NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XS2B S2B PB S2A NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XS2C S2C PB S2B NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XS2D D2 PB S2C NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
* DTMOS cascodes fold the first side into the nfet mirror and the second into OUT
XC1 F1 PC D1 PC sky130_fd_pr__pfet_01v8_lvt W={w_cascode} L={l_cascode} AD='{w_cascode}*0.29' AS='{w_cascode}*0.29' PD='2*({w_cascode}+0.29)' PS='2*({w_cascode}+0.29)'
XC2 OUT PC D2 PC sky130_fd_pr__pfet_01v8_lvt W={w_cascode} L={l_cascode} AD='{w_cascode}*0.29' AS='{w_cascode}*0.29' PD='2*({w_cascode}+0.29)' PS='2*({w_cascode}+0.29)'
* nfet mirror that sinks the first side's folded current from OUT
XNR1 F1 F1 NR1 VSS sky130_fd_pr__nfet_01v8_lvt W={w_nref} L={l_nref} AD='{w_nref}*0.29' AS='{w_nref}*0.29' PD='2*({w_nref}+0.29)' PS='2*({w_nref}+0.29)'
XNR2 NR1 F1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_nref} L={l_nref} AD='{w_nref}*0.29' AS='{w_nref}*0.29' PD='2*({w_nref}+0.29)' PS='2*({w_nref}+0.29)'
XNO1 OUT F1 NO1 VSS sky130_fd_pr__nfet_01v8_lvt W={w_nout} L={l_nout} AD='{w_nout}*0.29' AS='{w_nout}*0.29' PD='2*({w_nout}+0.29)' PS='2*({w_nout}+0.29)'
XNO2 NO1 F1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_nout} L={l_nout} AD='{w_nout}*0.29' AS='{w_nout}*0.29' PD='2*({w_nout}+0.29)' PS='2*({w_nout}+0.29)'
.ends
