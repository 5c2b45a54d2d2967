# Target that gives the GBW at which it fits
delay_us  -0.6
cross_khz 220
gbw_mhz   5
