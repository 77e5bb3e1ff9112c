* Ideal multiplier with one internal pole
.subckt ideal X REF VDD VSS IB1 IB2 IB3
* The bias pins become voltages of 1 V per nA
RB1 IB1 VSS 1e9
RB2 IB2 VSS 1e9
RB3 IB3 VSS 1e9
* Base capacitor, with Y held at REF through 1/Gm1 and Gm1 = 1 nS
C1 X Y 10p
RY Y REF 1e9
* An output conductance of 10 pS at Y, which gives R k go1 = 0.02
RGO Y VSS 100e9
* The sensed current Gm1 (Y - REF), through a pole at 20 Hz
GS VSS P Y REF 1e-9
RP P VSS 1e9
CP P VSS 7.9577e-12
* The output sinks k times the sensed current from X, k = 100 at IB3 = 5 nA
BO X VSS I = 20 * v(ib3) * v(p) * 1e-9
.ends
