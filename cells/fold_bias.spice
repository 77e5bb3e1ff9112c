* Bias of the folded third OTA
.subckt {cell} PB PC NW VDD VSS NB
* Reference diode of the current sources: two units of four in series, in the well NW
XR1 R1 PB VDD NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XR2 R2 PB R1 NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XR3 R3 PB R2 NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XR4 R4 PB R3 NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XR5 R5 PB R4 NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XR6 R6 PB R5 NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XR7 R7 PB R6 NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XR8 PB PB R7 NW sky130_fd_pr__pfet_01v8_lvt W={w_source} L={l_source} AD='{w_source}*0.29' AS='{w_source}*0.29' PD='2*({w_source}+0.29)' PS='2*({w_source}+0.29)'
XFR PB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_feed_reference} L={l_feed} AD='{w_feed_reference}*0.29' AS='{w_feed_reference}*0.29' PD='2*({w_feed_reference}+0.29)' PS='2*({w_feed_reference}+0.29)'
* Cascode bias: a weak top stack in the well NW over a DTMOS diode, so that VS
* sits a few UT below VDD and the cascodes hold the sources' drains there
XT1 T1 PC VDD NW sky130_fd_pr__pfet_01v8_lvt W={w_top} L={l_top} AD='{w_top}*0.29' AS='{w_top}*0.29' PD='2*({w_top}+0.29)' PS='2*({w_top}+0.29)'
XT2 T2 PC T1 NW sky130_fd_pr__pfet_01v8_lvt W={w_top} L={l_top} AD='{w_top}*0.29' AS='{w_top}*0.29' PD='2*({w_top}+0.29)' PS='2*({w_top}+0.29)'
XT3 T3 PC T2 NW sky130_fd_pr__pfet_01v8_lvt W={w_top} L={l_top} AD='{w_top}*0.29' AS='{w_top}*0.29' PD='2*({w_top}+0.29)' PS='2*({w_top}+0.29)'
XT4 VS PC T3 NW sky130_fd_pr__pfet_01v8_lvt W={w_top} L={l_top} AD='{w_top}*0.29' AS='{w_top}*0.29' PD='2*({w_top}+0.29)' PS='2*({w_top}+0.29)'
XCD PC PC VS PC sky130_fd_pr__pfet_01v8_lvt W={w_cascode_diode} L={l_cascode_diode} AD='{w_cascode_diode}*0.29' AS='{w_cascode_diode}*0.29' PD='2*({w_cascode_diode}+0.29)' PS='2*({w_cascode_diode}+0.29)'
XFC PC NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_feed_cascode} L={l_feed} AD='{w_feed_cascode}*0.29' AS='{w_feed_cascode}*0.29' PD='2*({w_feed_cascode}+0.29)' PS='2*({w_feed_cascode}+0.29)'
* Well clamp: a DTMOS diode from VDD holds NW, whose forward bias grows in the cold
XW NW NW VDD NW sky130_fd_pr__pfet_01v8_lvt W={w_clamp} L={l_clamp} AD='{w_clamp}*0.29' AS='{w_clamp}*0.29' PD='2*({w_clamp}+0.29)' PS='2*({w_clamp}+0.29)'
XFW NW NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W={w_feed_well} L={l_feed} AD='{w_feed_well}*0.29' AS='{w_feed_well}*0.29' PD='2*({w_feed_well}+0.29)' PS='2*({w_feed_well}+0.29)'
.ends
