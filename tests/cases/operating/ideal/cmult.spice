* Ideal multiplier with known node voltages
.subckt cmult X REF VDD VSS IB1 IB2 IB3
* The bias currents return to VSS through zero-volt sources
VB1 IB1 VSS 0
VB2 IB2 VSS 0
VB3 IB3 VSS 0
* IB1 flows into X, so X sits IB1 times 2R above REF
FX VSS X VB1 1
* IB2 flows through 10 Mohm from P1 to N1, which sits at REF
VN1 N1 REF 0
FP VSS P1 VB2 1
RP P1 N1 10e6
* N2 sits 20 mV below P2
XSTAGE N2 P2 REF ideal_stage
* Fixed stack nodes
VGS GS VSS 0.2
VOS OS VSS 0.1
VOD OD VSS 0.3
VY Y VSS 0.05
* 80 Mohm from VDD, the only load on the supply
RDD VDD VSS 80e6
* A node for the guess, held at VSS
RVG VG VSS 1e9
.ends
