# Target with a leading zero, which is still a decimal number
delay_us  -1.5
cross_khz 060
