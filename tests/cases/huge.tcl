# Target with a crossing beyond double precision
delay_us  -1.5
cross_khz 1e400
