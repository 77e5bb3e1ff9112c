# Device variants and sweep conditions
# Sizes in um, voltages in V, currents in A, frequencies in Hz.

# Transistors and their sizes (width, length)
variants {
    nfet {
        model sky130_fd_pr__nfet_01v8_lvt
        sizes {{4 0.35} {4 0.5} {4 1} {4 2} {4 4} {4 8} {0.42 2} {0.42 8}}
    }
    pfet {
        model sky130_fd_pr__pfet_01v8_lvt
        sizes {{4 0.35} {4 0.5} {4 1} {4 2} {4 4} {4 8} {0.42 2} {0.42 8}}
    }
}
bodies {rail dtmos}

# Source and drain diffusion beyond the gate, as drawn in the leaf cells
diffusion 0.29

# The gate sweep starts below zero because the wide pfets at the hot fast
# corners carry more than 1 nA at VGS = 0, and their 1 nA bias would not exist.
transfer {from -0.6 to 0.9 step 0.005 vds 0.4}
output {from 0.1 to 0.8 step 0.01 currents {1e-9 1e-8}}
noise {current 1e-9 from 0.1 to 1e4 points 10}

# Thermal noise at lower currents, over a band where the flicker noise
# stays below a tenth of the spectrum, which the fit checks. The smallest
# pfet (W 0.42 / L 2) comes nearest, at 100 pA in the cold.
thermal {currents {1e-11 1e-10} from 1e3 to 1e5 points 5}

# Mismatch copies of every variant, swept over a gate window around the
# nominal bias for the current. The window holds more than 8 standard
# deviations of the smallest device (W 0.42 / L 2).
mismatch {current 1e-9 copies 40 seed 1 window 0.1 step 0.005}

options {gmin=1e-15 abstol=1e-16}
