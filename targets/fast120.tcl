# Fast channel with a short advance
name      fast120
delay_us  -0.6
cross_khz 120.0
