# Target whose name differs from its file's name
name      named_stage
delay_us  -1.0
cross_khz 85
r_kohm    200
