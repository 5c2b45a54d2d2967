# Slow channel with a low crossing
name      deep35
delay_us  -2.0
cross_khz 35.0
