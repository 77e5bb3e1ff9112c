* Resistor chain
.subckt {cell} A B VSS
XR1 A N1 VSS {segment}
XR2 N1 N2 VSS {segment}
XR3 N2 N3 VSS {segment}
XR4 N3 N4 VSS {segment}
XR5 N4 N5 VSS {segment}
XR6 N5 N6 VSS {segment}
XR7 N6 N7 VSS {segment}
XR8 N7 N8 VSS {segment}
XR9 N8 N9 VSS {segment}
XR10 N9 N10 VSS {segment}
XR11 N10 N11 VSS {segment}
XR12 N11 N12 VSS {segment}
XR13 N12 N13 VSS {segment}
XR14 N13 N14 VSS {segment}
XR15 N14 N15 VSS {segment}
XR16 N15 N16 VSS {segment}
XR17 N16 N17 VSS {segment}
XR18 N17 N18 VSS {segment}
XR19 N18 N19 VSS {segment}
XR20 N19 N20 VSS {segment}
XR21 N20 N21 VSS {segment}
XR22 N21 N22 VSS {segment}
XR23 N22 N23 VSS {segment}
XR24 N23 N24 VSS {segment}
XR25 N24 N25 VSS {segment}
XR26 N25 N26 VSS {segment}
XR27 N26 N27 VSS {segment}
XR28 N27 N28 VSS {segment}
XR29 N28 N29 VSS {segment}
XR30 N29 N30 VSS {segment}
XR31 N30 N31 VSS {segment}
XR32 N31 N32 VSS {segment}
XR33 N32 N33 VSS {segment}
XR34 N33 N34 VSS {segment}
XR35 N34 N35 VSS {segment}
XR36 N35 N36 VSS {segment}
XR37 N36 N37 VSS {segment}
XR38 N37 N38 VSS {segment}
XR39 N38 N39 VSS {segment}
XR40 N39 N40 VSS {segment}
XR41 N40 N41 VSS {segment}
XR42 N41 N42 VSS {segment}
XR43 N42 N43 VSS {segment}
XR44 N43 N44 VSS {segment}
XR45 N44 N45 VSS {segment}
XR46 N45 N46 VSS {segment}
XR47 N46 N47 VSS {segment}
XR48 N47 N48 VSS {segment}
XR49 N48 N49 VSS {segment}
XR50 N49 B VSS {segment}
.ends
