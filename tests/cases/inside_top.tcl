# Target just above the lowest crossing that 500 kOhm reaches
delay_us  -4.0
cross_khz 27.4
