# Target with a hexadecimal r_kohm
delay_us  -1.5
cross_khz 60
r_kohm    0xD2
