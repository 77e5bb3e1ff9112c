* Parallel RLC with one damped pole pair at -10 +- j 2 pi 1 kHz, stepped by 1 mA at 1 ms
* R = 1/(20 C) with C = 1 uF, L = 1/(C ((2 pi 1 kHz)^2 + 10^2))
ISTEP 0 X pulse(0 1m 1m 1n 1n 1 2)
R1 X 0 50e3
C1 X 0 1u
L1 X 0 25.3301507808e-3

.control
set filetype=ascii
tran 2u 103m 0 2u
write tran.raw v(x)
.endc
.end
