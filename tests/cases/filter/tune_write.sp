* Tune bench's sweep and raw file for the Sallen-Key with peaking
* R = 20 Mohm, k = 90, Gm1 = 5 nS, C1 from 60 pF and C2 from 15 pF
VIN IN 0 dc 0 ac 1
R1 IN A 20e6
R2 A B 20e6
C1 A S1 5.46e-9
RS1 S1 OUT 2.1978021978022e6
C2 B S2 1.365e-9
RS2 S2 0 2.1978021978022e6
EBUF OUT 0 B 0 1

.control
set filetype=ascii

* Write the raw file as the tune bench does
ac dec 50 0.01 10000
let f_real = real(frequency)
let gain = vdb(out)
set tune_plot = $curplot
setplot new
let frequency = {$tune_plot}.f_real
let gain_db = {$tune_plot}.gain
setscale frequency
write tune-middle.raw frequency gain_db
.endc
.end
