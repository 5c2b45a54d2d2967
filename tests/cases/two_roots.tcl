# Target that the stage crosses at two gains
delay_us  -0.2
cross_khz 260
r_kohm    200
