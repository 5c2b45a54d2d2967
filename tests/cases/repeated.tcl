# Target that gives its delay twice
delay_us  -1.5
delay_us  -3.0
cross_khz 60
