# Target that fits only between values of the 10 kOhm grid, with the sized OTA
delay_us  -0.8
cross_khz 45.25
