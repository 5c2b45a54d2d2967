# Target that fits the gain, C and trim limits but no R1 of 16 units
delay_us  -0.5
cross_khz 52
