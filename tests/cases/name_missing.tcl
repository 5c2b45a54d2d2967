# Target whose name key has no value
delay_us  -1.0
cross_khz 85
name
