* Second stage of the ideal multiplier
.subckt ideal_stage N2 P2 REF
VP2 P2 REF 0
VN2 N2 REF -20m
.ends
