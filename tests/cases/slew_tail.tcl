# Target whose OTA slews at the tail rate, with the sized OTA
delay_us  -0.1
cross_khz 150
r_kohm    100
