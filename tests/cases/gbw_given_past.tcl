# Target that gives a GBW past the bound
delay_us  -0.6
cross_khz 220
gbw_mhz   8
