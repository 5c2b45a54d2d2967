# Target with a key that DAYSA does not know
delay_us  -1.0
cross_khz 85
gain      2
