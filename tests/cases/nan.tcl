# Target with a crossing that is no number
delay_us  -1.5
cross_khz NaN
