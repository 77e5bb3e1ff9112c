# Bias sets of the model tests, in A
resistance 20e6
capacitance 15e-12
settings {
    lowest {ib1 0.1e-9 ib2 0.2e-9 ib3 5e-9}
    middle {ib1 0.2e-9 ib2 0.2e-9 ib3 5e-9}
    highest {ib1 1e-9 ib2 0.2e-9 ib3 5e-9}
}
