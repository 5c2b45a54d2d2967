# Target that fits at no R at 3.5 MHz and sizes at a raised GBW
delay_us  -1.2
cross_khz 140
