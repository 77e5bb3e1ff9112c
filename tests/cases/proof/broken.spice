* Header with a card that ngspice cannot read
.temp 27
.param vdd=0.8
.model broken nosuchkind
