# Target whose C dips below its limit between two buildable ranges of gain
delay_us  -0.3
cross_khz 130
r_kohm    330
