# Target whose C dips below its limit between two buildable ranges of gain
delay_us  -0.1
cross_khz 130
r_kohm    200
