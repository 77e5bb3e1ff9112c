# Bias sets of the multiplier study's candidate cmult, for the bench's own tests
resistance 20e6
capacitance 15e-12
settings {
    lowest {ib1 21e-12 ib2 0.2e-9 ib3 5e-9}
    middle {ib1 0.14e-9 ib2 0.2e-9 ib3 5e-9}
    highest {ib1 0.92e-9 ib2 0.2e-9 ib3 5e-9}
}
