# Target whose crossing rises and then falls as the gain falls
delay_us  -0.2
cross_khz 250
r_kohm    200
