* Unity-gain Sallen-Key of two ideal multiplied capacitors
* R = 20 Mohm, C = 15 pF, k = 90, Gm1 = 5 nS: C2's multiplier is C (1 + k) in
* series with 1/(Gm1 (1 + k)), and C1's is the same with 2 C
VIN IN 0 dc 0 ac 1
R1 IN A 20e6
R2 A B 20e6
C1 A S1 2.73e-9
RS1 S1 OUT 2.1978021978022e6
C2 B S2 1.365e-9
RS2 S2 0 2.1978021978022e6
EBUF OUT 0 B 0 1

.control
* Find the -3 dB point on a fine grid, so that the interpolation does not matter
ac dec 5000 1 10
meas ac fc_hz when vdb(out)=-3
.endc
.end
