# Target whose bcs pairing has no negative delay at a code that is never chosen, with the sized OTA
delay_us  -0.1
cross_khz 300
r_kohm    100
