# Target whose R1 needs more than 16 units at 200 kOhm
delay_us  -0.5
cross_khz 55
