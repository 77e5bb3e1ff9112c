# Study file of the ideal networks
resistance 20e6
capacitance 10e-12
corners {
    shift {tt_027C_0v80}
    highest {tt_027C_0v80}
    response {tt_027C_0v80}
    startup {tt_027C_0v80}
}
samples 3
swing 0.05
candidates {
    ideal {
        label "ideal multiplier"
        cells {ideal}
        settings {
            lowest {ib1 1e-9 ib2 1e-9 ib3 5e-9}
            middle {ib1 1e-9 ib2 1e-9 ib3 5e-9}
            highest {ib1 1e-9 ib2 1e-9 ib3 5e-9}
        }
        nodeset {}
        gm1 {1e-9}
        stage1 {v(xdut.p)}
        stage2 {v(xdut.y)-v(ref)}
        startup {v(x)}
        gain_level {v(x)}
        copy_ratio {1}
        junction_ratio {0}
        stacks {
            above {v(vdd)-v(x)}
            below {v(x)}
        }
    }
    growing {
        label "ideal multiplier with a growing loop"
        cells {growing}
        settings {
            lowest {ib1 1e-9 ib2 1e-9 ib3 5e-9}
            middle {ib1 1e-9 ib2 1e-9 ib3 5e-9}
            highest {ib1 1e-9 ib2 1e-9 ib3 5e-9}
        }
        nodeset {}
        gm1 {1e-9}
        stage1 {0}
        stage2 {0}
        startup {v(x)}
        gain_level {v(x)}
        copy_ratio {1}
        junction_ratio {0}
        stacks {
            above {v(vdd)-v(x)}
        }
    }
}
