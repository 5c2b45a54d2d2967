# Target with an infinite delay
delay_us  -Inf
cross_khz 60
