# A zero and a fraction below one

zero = 0
signed_zero = -0
tenth = 0.1
