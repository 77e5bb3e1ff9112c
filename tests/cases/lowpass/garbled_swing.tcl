# Filter targets with a garbled swing of the buffer
capacitor {w 10 l 10}
segments 50
buffer {l_pair 1 pair_area 40 swing 0.O5 margin_ut 0.25}
load 1e-12
noise_band {from 0.5 to 40}
noise_setting middle
area {packing 2.5 resistor_pitch 1.5 resistor_ends 4 mim_space 1.2 ring 6000}
