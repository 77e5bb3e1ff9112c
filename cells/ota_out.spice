* Third OTA, folded
.subckt {cell} INP INN OUT PB PC NW VDD VSS NB
* Pair, two devices in series a side, every body on the common source
XM1A M1 INP S S sky130_fd_pr__nfet_01v8_lvt W={w_pair} L={l_pair} AD='{w_pair}*0.29' AS='{w_pair}*0.29' PD='2*({w_pair}+0.29)' PS='2*({w_pair}+0.29)'
XM1B D1 INP M1 S sky130_fd_pr__nfet_01v8_lvt W={w_pair} L={l_pair} AD='{w_pair}*0.29' AS='{w_pair}*0.29' PD='2*({w_pair}+0.29)' PS='2*({w_pair}+0.29)'
XM2A M2 INN S S sky130_fd_pr__nfet_01v8_lvt W={w_pair} L={l_pair} AD='{w_pair}*0.29' AS='{w_pair}*0.29' PD='2*({w_pair}+0.29)' PS='2*({w_pair}+0.29)'
XM2B D2 INN M2 S sky130_fd_pr__nfet_01v8_lvt W={w_pair} L={l_pair} AD='{w_pair}*0.29' AS='{w_pair}*0.29' PD='2*({w_pair}+0.29)' PS='2*({w_pair}+0.29)'
* Tail, five devices beside the five of the third bias reference
XT1 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_tail} L={l_tail} AD='{w_tail}*0.29' AS='{w_tail}*0.29' PD='2*({w_tail}+0.29)' PS='2*({w_tail}+0.29)'
XT2 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_tail} L={l_tail} AD='{w_tail}*0.29' AS='{w_tail}*0.29' PD='2*({w_tail}+0.29)' PS='2*({w_tail}+0.29)'
XT3 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_tail} L={l_tail} AD='{w_tail}*0.29' AS='{w_tail}*0.29' PD='2*({w_tail}+0.29)' PS='2*({w_tail}+0.29)'
XT4 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_tail} L={l_tail} AD='{w_tail}*0.29' AS='{w_tail}*0.29' PD='2*({w_tail}+0.29)' PS='2*({w_tail}+0.29)'
XT5 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_tail} L={l_tail} AD='{w_tail}*0.29' AS='{w_tail}*0.29' PD='2*({w_tail}+0.29)' PS='2*({w_tail}+0.29)'
* pfet current sources on the pair's drains in the well NW, each two units of
* four in series, the units equal to the reference of the bias cell
XS1A1 S1A1 PB VDD NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XS1A2 S1A2 PB S1A1 NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XS1A3 S1A3 PB S1A2 NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XS1A4 D1 PB S1A3 NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XS1B1 S1B1 PB VDD NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XS1B2 S1B2 PB S1B1 NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XS1B3 S1B3 PB S1B2 NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XS1B4 D1 PB S1B3 NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XS2A1 S2A1 PB VDD NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XS2A2 S2A2 PB S2A1 NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XS2A3 S2A3 PB S2A2 NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XS2A4 D2 PB S2A3 NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XS2B1 S2B1 PB VDD NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XS2B2 S2B2 PB S2B1 NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XS2B3 S2B3 PB S2B2 NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XS2B4 D2 PB S2B3 NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
* DTMOS cascodes fold the first side into the nfet mirror and the second into OUT
XC1 F1 PC D1 PC sky130_fd_pr__pfet_01v8_lvt W={w_cascode} L={l_cascode} AD='{w_cascode}*0.29' AS='{w_cascode}*0.29' PD='2*({w_cascode}+0.29)' PS='2*({w_cascode}+0.29)'
XC2 OUT PC D2 PC sky130_fd_pr__pfet_01v8_lvt W={w_cascode} L={l_cascode} AD='{w_cascode}*0.29' AS='{w_cascode}*0.29' PD='2*({w_cascode}+0.29)' PS='2*({w_cascode}+0.29)'
* nfet mirror that sinks the first side's folded current from the output
XNR1 F1 F1 NR1 VSS sky130_fd_pr__nfet_01v8_lvt W={w_nref} L={l_nref} AD='{w_nref}*0.29' AS='{w_nref}*0.29' PD='2*({w_nref}+0.29)' PS='2*({w_nref}+0.29)'
XNR2 NR1 F1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_nref} L={l_nref} AD='{w_nref}*0.29' AS='{w_nref}*0.29' PD='2*({w_nref}+0.29)' PS='2*({w_nref}+0.29)'
XNO1 OUT F1 NO1 VSS sky130_fd_pr__nfet_01v8_lvt W={w_nout} L={l_nout} AD='{w_nout}*0.29' AS='{w_nout}*0.29' PD='2*({w_nout}+0.29)' PS='2*({w_nout}+0.29)'
XNO2 NO1 F1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_nout} L={l_nout} AD='{w_nout}*0.29' AS='{w_nout}*0.29' PD='2*({w_nout}+0.29)' PS='2*({w_nout}+0.29)'
.ends
