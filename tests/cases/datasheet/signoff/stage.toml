# Benches and rows of the project's own in the datasheet fixture

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "supply"
deck = "benches/supply.sp"

[[bench]]
name = "enable"
deck = "benches/enable.sp"

[[bench]]
name = "ramp"
deck = "benches/ramp.sp"

[[bench]]
name = "advance"
deck = "benches/advance.sp"
post = "tclsh daysa/daysa advance"

# Rows of the project's own
[[spec]]
name = "enable_ramp"
about = "VDD ramping from 0 in 10 us with EN tied to it, to OUT within 1% of its EN-high operating point, after the ramp"
figure = "ramp.settle_ramp_us"
max = 10
unit = "us"

[[spec]]
name = "idd_match"
about = "Spread of the active supply current over 3 mismatch samples, sigma over mean"
figure = "supply.idd_on_ua"
max = 0.05
statistic = "sigma/mean"
samples = 3
