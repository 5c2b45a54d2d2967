# Reference target, signed off in CI
name      reference
delay_us  -1.0
cross_khz 85.0
r_kohm    200.0
