* Ideal multiplier whose loop grows: three poles and a loop gain of 40
.subckt growing X REF VDD VSS IB1 IB2 IB3
RB1 IB1 VSS 1e9
RB2 IB2 VSS 1e9
RB3 IB3 VSS 1e9
C1 X Y 10p
RY Y REF 1e9
GS VSS P Y REF 1e-9
RP P VSS 1e9
CP P VSS 7.9577e-12
G2 VSS Q P VSS 1e-9
RQ Q VSS 1e9
CQ Q VSS 7.9577e-12
G3 VSS Z Q VSS 1e-9
RZ Z VSS 1e9
CZ Z VSS 7.9577e-12
BO X VSS I = 400 * v(ib3) * v(z) * 1e-9
.ends
