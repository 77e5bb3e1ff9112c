# Multiplier bias sets in A, written by susize size cmult from designs/cmult/targets.tcl
resistance 20e6
capacitance 15e-12
settings {
    lowest {ib1 3.14e-11 ib2 0.2e-9 ib3 7.3e-09}
    middle {ib1 2e-10 ib2 0.2e-9 ib3 7.3e-09}
    highest {ib1 1.25e-09 ib2 0.2e-9 ib3 7.3e-09}
}
