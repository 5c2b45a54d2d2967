# Target with a name that is no folder name
name      named-stage!
delay_us  -1.0
cross_khz 85
