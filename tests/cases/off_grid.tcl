# Target that fits only from 254 to 259 kOhm, between values of the 10 kOhm grid
delay_us  -1.0
cross_khz 40.98
