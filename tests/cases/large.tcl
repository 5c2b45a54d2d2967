# Target whose delay needs more than 16 pF
delay_us  -3.0
cross_khz 28
