# Targets without the REF swing
resistance 20e6
capacitance 15e-12
