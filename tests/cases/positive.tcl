# Target with a positive delay
delay_us  1.0
cross_khz 85
