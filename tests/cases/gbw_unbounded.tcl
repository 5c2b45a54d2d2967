# Target that fits at no GBW up to the bound
delay_us  -1.5
cross_khz 200
