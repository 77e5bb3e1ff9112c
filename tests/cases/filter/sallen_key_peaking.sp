* Unity-gain Sallen-Key with peaking, of two ideal multiplied capacitors
* R = 20 Mohm, k = 90, Gm1 = 5 nS, C1 from 60 pF and C2 from 15 pF: each
* multiplier is C (1 + k) in series with 1/(Gm1 (1 + k))
VIN IN 0 dc 0 ac 1
R1 IN A 20e6
R2 A B 20e6
C1 A S1 5.46e-9
RS1 S1 OUT 2.1978021978022e6
C2 B S2 1.365e-9
RS2 S2 0 2.1978021978022e6
EBUF OUT 0 B 0 1

.control
* Sweep the bench's band on a fine grid, so that the interpolation does not matter
ac dec 5000 0.01 1e4

* Take every figure from the gain at the lowest frequency
meas ac passband_db find vdb(out) at=0.01
meas ac top_db max vdb(out)
let level = passband_db - 3
meas ac fc_hz when vdb(out)=$&level
let tenfold = 10 * fc_hz
meas ac far_db find vdb(out) at=$&tenfold
let peaking_db = top_db - passband_db
let stopband_db = passband_db - far_db
print passband_db fc_hz peaking_db stopband_db
.endc
.end
