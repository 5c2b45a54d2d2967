# Target with R just above its range
delay_us  -1.0
cross_khz 85
r_kohm    501
