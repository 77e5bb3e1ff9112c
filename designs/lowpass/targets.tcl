# Filter targets
# R, C2's base capacitance and the bias settings are the multiplier's, from
# designs/cmult/targets.tcl; C1 is twice C2 in the same unit.
capacitor {w 10 l 10}

# Segments of each resistor chain, as drawn in cells/res_chain.spice
segments 50

# Output buffer: the pair's length and least area, the VIN swing about VREF
# at which its tail keeps 4 UT, and the margin the pair's width adds to that
buffer {l_pair 1 pair_area 40 swing 0.05 margin_ut 0.25}

# Load on VOUT, F
load 1e-12

# Input noise band in Hz, and the setting at which it is judged
noise_band {from 0.5 to 40}
noise_setting middle

# Area estimate: gate area times the packing, xhigh_po segments at their
# pitch with contact ends, MIM units with their spacing, all in um, and the
# guard ring and routing in um2
area {packing 2.5 resistor_pitch 1.5 resistor_ends 4 mim_space 1.2 ring 6000}
