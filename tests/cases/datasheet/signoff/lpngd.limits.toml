# Specification of the datasheet fixture, a few rows of the reference's

kind = "analog"
kit = "ihp-sg13g2"

# Corners
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {tj = 27}

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 2.97
temp = -40
params = {tj = -40}
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.63
temp = 125
params = {tj = 125}
res = "bcs"
cap = "bcs"

# Binding rows
[[spec]]
name = "gd_10k"
about = "Group delay at 10 kHz"
figure = "ac.gd_10k_us"
min = -1.4
max = -0.65
unit = "us"

[[spec]]
name = "gd_target"
about = "Group delay at 1 kHz against the -1 us reference target"
figure = "ac.gd_1k_us"
min = -1.15
max = -0.85
unit = "us"
corners = ["tt"]
reason = "the reference target is set at the typical corner, and the gd_10k row holds the corners"

[[spec]]
name = "gain_1k_mc"
about = "Gain at 1 kHz, 3 mismatch samples"
figure = "ac.gain_1k_db"
min = -1
max = 1
unit = "dB"
samples = 3

[[spec]]
name = "loop_gain"
about = "Loop gain at 1 kHz"
figure = "loop.lg_1k_db"
min = 40
unit = "dB"

[[spec]]
name = "enable_settle"
about = "Enable to output within 1% of its EN-high operating point, DC input"
figure = "enable.settle_us"
max = 10
unit = "us"

[[spec]]
name = "advance_tone"
about = "Multi-tone advance against the AC group delay at 1 kHz"
figure = "advance.tone_error_pct"
min = -20
max = 20
unit = "%"

# Stretch rows, printed only
[[spec]]
name = "area"
about = "Block area"
figure = "lpngd.area_um2"
max = 50000
unit = "um2"
stretch = true

[[spec]]
name = "startup"
about = "Enable to supply current within 1% of final"
figure = "enable.startup_us"
max = 3
unit = "us"
stretch = true

[[spec]]
name = "rmse_tone"
about = "Multi-tone RMSE after the advance shift"
figure = "advance.tone_rmse_pct"
unit = "%"
stretch = true
