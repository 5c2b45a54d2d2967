# Target with a garbled delay
delay_us  -1.O
cross_khz 85
