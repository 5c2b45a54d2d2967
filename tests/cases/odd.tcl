# Target with a key and no value
delay_us  -1.0
cross_khz
