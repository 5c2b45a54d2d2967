# Sensor channel of the README
name      sensor7
delay_us  -1.5
cross_khz 60.0
