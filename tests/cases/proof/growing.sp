* Parallel RLC with one growing pole pair at +10 +- j 2 pi 1 kHz, stepped by 1 mA at 1 ms
* A conductance of -20 uS in place of the damping resistor
ISTEP 0 X pulse(0 1m 1m 1n 1n 1 2)
G1 X 0 X 0 -20u
C1 X 0 1u
L1 X 0 25.3301507808e-3

.control
set filetype=ascii
tran 2u 103m 0 2u
write tran.raw v(x)
.endc
.end
