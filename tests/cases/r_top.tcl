# Target at the top of the R range
delay_us  -1.0
cross_khz 85
r_kohm    500
