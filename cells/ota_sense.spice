* First OTA: follower sense with a replica and a common-mode loop
.subckt {cell} REF FB OUTP OUTN VDD VSS NB NBC
* Follower and replica, bodies on their gates
XF OUTP REF FB REF sky130_fd_pr__nfet_01v8_lvt W={w_follower} L={l_follower} AD='{w_follower}*0.29' AS='{w_follower}*0.29' PD='2*({w_follower}+0.29)' PS='2*({w_follower}+0.29)'
XR OUTN REF R REF sky130_fd_pr__nfet_01v8_lvt W={w_follower} L={l_follower} AD='{w_follower}*0.29' AS='{w_follower}*0.29' PD='2*({w_follower}+0.29)' PS='2*({w_follower}+0.29)'
* Sinks, each a mirror output of the first bias reference in three devices
XSF1 FB NB SF1 VSS sky130_fd_pr__nfet_01v8_lvt W={w_sink} L={l_sink} AD='{w_sink}*0.29' AS='{w_sink}*0.29' PD='2*({w_sink}+0.29)' PS='2*({w_sink}+0.29)'
XSF2 SF1 NB SF2 VSS sky130_fd_pr__nfet_01v8_lvt W={w_sink} L={l_sink} AD='{w_sink}*0.29' AS='{w_sink}*0.29' PD='2*({w_sink}+0.29)' PS='2*({w_sink}+0.29)'
XSF3 SF2 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_sink} L={l_sink} AD='{w_sink}*0.29' AS='{w_sink}*0.29' PD='2*({w_sink}+0.29)' PS='2*({w_sink}+0.29)'
XSR1 R NB SR1 VSS sky130_fd_pr__nfet_01v8_lvt W={w_sink} L={l_sink} AD='{w_sink}*0.29' AS='{w_sink}*0.29' PD='2*({w_sink}+0.29)' PS='2*({w_sink}+0.29)'
XSR2 SR1 NB SR2 VSS sky130_fd_pr__nfet_01v8_lvt W={w_sink} L={l_sink} AD='{w_sink}*0.29' AS='{w_sink}*0.29' PD='2*({w_sink}+0.29)' PS='2*({w_sink}+0.29)'
XSR3 SR2 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_sink} L={l_sink} AD='{w_sink}*0.29' AS='{w_sink}*0.29' PD='2*({w_sink}+0.29)' PS='2*({w_sink}+0.29)'
* Loads from VDD, two devices each, every body on its own source
XLF1 VDD VG LF1 LF1 sky130_fd_pr__nfet_01v8_lvt W={w_load} L={l_load} AD='{w_load}*0.29' AS='{w_load}*0.29' PD='2*({w_load}+0.29)' PS='2*({w_load}+0.29)'
XLF2 LF1 VG OUTP OUTP sky130_fd_pr__nfet_01v8_lvt W={w_load} L={l_load} AD='{w_load}*0.29' AS='{w_load}*0.29' PD='2*({w_load}+0.29)' PS='2*({w_load}+0.29)'
XLR1 VDD VG LR1 LR1 sky130_fd_pr__nfet_01v8_lvt W={w_load} L={l_load} AD='{w_load}*0.29' AS='{w_load}*0.29' PD='2*({w_load}+0.29)' PS='2*({w_load}+0.29)'
XLR2 LR1 VG OUTN OUTN sky130_fd_pr__nfet_01v8_lvt W={w_load} L={l_load} AD='{w_load}*0.29' AS='{w_load}*0.29' PD='2*({w_load}+0.29)' PS='2*({w_load}+0.29)'
* Common-mode replica: a denser load at the same current sits above REF
XLC1 VDD VG LC1 LC1 sky130_fd_pr__nfet_01v8_lvt W={w_replica} L={l_replica} AD='{w_replica}*0.29' AS='{w_replica}*0.29' PD='2*({w_replica}+0.29)' PS='2*({w_replica}+0.29)'
XLC2 LC1 VG LC2 LC2 sky130_fd_pr__nfet_01v8_lvt W={w_replica} L={l_replica} AD='{w_replica}*0.29' AS='{w_replica}*0.29' PD='2*({w_replica}+0.29)' PS='2*({w_replica}+0.29)'
XLC3 LC2 VG NC NC sky130_fd_pr__nfet_01v8_lvt W={w_replica} L={l_replica} AD='{w_replica}*0.29' AS='{w_replica}*0.29' PD='2*({w_replica}+0.29)' PS='2*({w_replica}+0.29)'
XSC1 NC NB SC1 VSS sky130_fd_pr__nfet_01v8_lvt W={w_sink} L={l_sink} AD='{w_sink}*0.29' AS='{w_sink}*0.29' PD='2*({w_sink}+0.29)' PS='2*({w_sink}+0.29)'
XSC2 SC1 NB SC2 VSS sky130_fd_pr__nfet_01v8_lvt W={w_sink} L={l_sink} AD='{w_sink}*0.29' AS='{w_sink}*0.29' PD='2*({w_sink}+0.29)' PS='2*({w_sink}+0.29)'
XSC3 SC2 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_sink} L={l_sink} AD='{w_sink}*0.29' AS='{w_sink}*0.29' PD='2*({w_sink}+0.29)' PS='2*({w_sink}+0.29)'
XCM REF NC VG VDD VSS NBC {amp}
.ends
