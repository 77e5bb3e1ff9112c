# Targets with a swing that is no number
resistance 20e6
swing 0.05x
