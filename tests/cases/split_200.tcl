# Target whose C dips below its limit between two buildable ranges of gain, with the sized OTA
delay_us  -0.1
cross_khz 150
r_kohm    200
