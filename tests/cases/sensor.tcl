# Target with R1 unlike R and unequal unit counts
name      sensor
delay_us  -1.5
cross_khz 90
r_kohm    300
