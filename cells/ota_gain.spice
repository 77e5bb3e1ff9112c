* Second OTA: junction-free pair into loads from VDD with a common-mode loop
.subckt {cell} INP INN OUTP OUTN REF VDD VSS NB NBC
* Pair, two devices in series a side, every body on the common source
XM1A M1 INP S S sky130_fd_pr__nfet_01v8_lvt W={w_pair} L={l_pair} AD='{w_pair}*0.29' AS='{w_pair}*0.29' PD='2*({w_pair}+0.29)' PS='2*({w_pair}+0.29)'
XM1B OUTN INP M1 S sky130_fd_pr__nfet_01v8_lvt W={w_pair} L={l_pair} AD='{w_pair}*0.29' AS='{w_pair}*0.29' PD='2*({w_pair}+0.29)' PS='2*({w_pair}+0.29)'
XM2A M2 INN S S sky130_fd_pr__nfet_01v8_lvt W={w_pair} L={l_pair} AD='{w_pair}*0.29' AS='{w_pair}*0.29' PD='2*({w_pair}+0.29)' PS='2*({w_pair}+0.29)'
XM2B OUTP INN M2 S sky130_fd_pr__nfet_01v8_lvt W={w_pair} L={l_pair} AD='{w_pair}*0.29' AS='{w_pair}*0.29' PD='2*({w_pair}+0.29)' PS='2*({w_pair}+0.29)'
XT S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_tail} L={l_tail} AD='{w_tail}*0.29' AS='{w_tail}*0.29' PD='2*({w_tail}+0.29)' PS='2*({w_tail}+0.29)'
* Loads from VDD, bodies on their sources
XL1 VDD VG OUTN OUTN sky130_fd_pr__nfet_01v8_lvt W={w_load} L={l_load} AD='{w_load}*0.29' AS='{w_load}*0.29' PD='2*({w_load}+0.29)' PS='2*({w_load}+0.29)'
XL2 VDD VG OUTP OUTP sky130_fd_pr__nfet_01v8_lvt W={w_load} L={l_load} AD='{w_load}*0.29' AS='{w_load}*0.29' PD='2*({w_load}+0.29)' PS='2*({w_load}+0.29)'
* Common-mode replica at the tail current, denser than the loads
XLC1 VDD VG NC NC sky130_fd_pr__nfet_01v8_lvt W={w_replica} L={l_replica} AD='{w_replica}*0.29' AS='{w_replica}*0.29' PD='2*({w_replica}+0.29)' PS='2*({w_replica}+0.29)'
XSC NC NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_replica_sink} L={l_replica_sink} AD='{w_replica_sink}*0.29' AS='{w_replica_sink}*0.29' PD='2*({w_replica_sink}+0.29)' PS='2*({w_replica_sink}+0.29)'
XCM REF NC VG VDD VSS NBC {amp}
.ends
