# Target whose delay needs more than 16 pF at 200 kOhm
delay_us  -3.0
cross_khz 28
r_kohm    200
