# Target whose R1 needs more than 16 units at 200 kOhm, with the sized OTA
delay_us  -0.5
cross_khz 57.5
