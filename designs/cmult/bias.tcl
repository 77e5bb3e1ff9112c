# Multiplier bias sets in A, written by susize size cmult from designs/cmult/targets.tcl
resistance 20e6
capacitance 15e-12
settings {
    lowest {ib1 2.75e-11 ib2 0.2e-9 ib3 6.4e-09}
    middle {ib1 1.76e-10 ib2 0.2e-9 ib3 6.4e-09}
    highest {ib1 1.1e-09 ib2 0.2e-9 ib3 6.4e-09}
}
