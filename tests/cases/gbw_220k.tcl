# Target that fits at no R at 3.5 MHz and sizes at a raised GBW at gain 3.9
delay_us  -0.6
cross_khz 220
