# Target without its crossing
delay_us -1.0
r_kohm   200
