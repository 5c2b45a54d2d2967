# Target whose lowest fitting GBW lies past the bound
delay_us  -0.6
cross_khz 260
