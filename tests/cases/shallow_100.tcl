# Target whose bcs pairing has no negative delay at a code that is never chosen
delay_us  -0.1
cross_khz 130
r_kohm    100
