* Input noise of a divider of two 1 Mohm resistors at 27 C
VIN IN 0 dc 0 ac 0
R1 IN X 1e6
R2 X 0 1e6

.control
set filetype=ascii
noise v(x) vin dec 50 0.5 45
setplot previous
write noise.raw inoise_spectrum
.endc
.end
