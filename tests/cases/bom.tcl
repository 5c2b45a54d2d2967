# Target saved with a byte-order mark
delay_us  -1.0
cross_khz 85
r_kohm    200
