* Extracted multiplier stand-in: one flat subcircuit with flattened inner nets
.subckt cmult X REF VDD VSS IB1 IB2 IB3
R1 XS_VG VSS 1e9
R2 XG_VG VSS 1e9
.ends
