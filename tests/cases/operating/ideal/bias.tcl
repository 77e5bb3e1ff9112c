# Bias sets of the ideal multiplier
resistance 10e6
capacitance 10e-12
settings {
    lowest {ib1 1e-9 ib2 1e-9 ib3 1e-9}
    middle {ib1 2e-9 ib2 2e-9 ib3 1e-9}
    highest {ib1 4e-9 ib2 3e-9 ib3 1e-9}
}
