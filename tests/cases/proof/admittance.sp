* Ideal multiplied capacitor: C (1 + k) in series with 1/(Gm1 (1 + k)), R in parallel
* C = 15 pF, k = 100, Gm1 = 1 nS, R = 20 Mohm
IAC 0 X dc 0 ac 1
RDC X 0 20e6
CM X M 1.515e-9
RS M 0 9.9009900990099e6

.control
set filetype=ascii
* Read at Gm1/(20 pi C) = 1.06103295394597 Hz, the highest allowed
ac lin 1 1.06103295394597 1.06103295394597
let f_real = real(frequency)
let z_real = real(v(x))
let z_imag = imag(v(x))
set ac_plot = $curplot
setplot new
let frequency = {$ac_plot}.f_real
let z_real = {$ac_plot}.z_real
let z_imag = {$ac_plot}.z_imag
setscale frequency
write ac.raw frequency z_real z_imag

* Sweep across the limit for readings between points and above it
ac dec 10 0.1 10
let f_real = real(frequency)
let z_real = real(v(x))
let z_imag = imag(v(x))
set ac_plot = $curplot
setplot new
let frequency = {$ac_plot}.f_real
let z_real = {$ac_plot}.z_real
let z_imag = {$ac_plot}.z_imag
setscale frequency
write sweep.raw frequency z_real z_imag
.endc
.end
