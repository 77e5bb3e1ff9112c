# Multiplier bias sets in A, written by susize size cmult from designs/cmult/targets.tcl
resistance 20e6
capacitance 15e-12
settings {
    lowest {ib1 4.96e-11 ib2 0.2e-9 ib3 8.4e-09}
    middle {ib1 1.69e-09 ib2 0.2e-9 ib3 8.4e-09}
    highest {ib1 2.07e-09 ib2 0.2e-9 ib3 8.4e-09}
}
