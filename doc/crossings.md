# Crossing corners

The three corners of the specification pair the slow MOS corner with the cold temperature, the low supply and the high passives, and the fast MOS corner with the hot temperature, the high supply and the low passives. The crossing corners below take the other pairings that the specification's ranges allow (3.3 V ±10%, −40 to 125 °C, and the kit's MOS, resistor and capacitor corners). They are run once on the extracted stage of the reference target, outside CI, with signoff/crossings.toml, a configuration named lpngd-crossings that includes signoff/lpngd.toml and adds the crossings as corners.

| Crossing | MOS | VDD (V) | Temperature (°C) | Resistors | Capacitors | Trim code |
|---|---|---|---|---|---|---|
| slow_cold_high | ss | 3.63 | −40 | wcs | wcs | 2 |
| slow_hot_low | ss | 2.97 | 125 | bcs | bcs | 12 |
| slow_hot_high | ss | 3.63 | 125 | bcs | bcs | 12 |
| fast_cold_low | ff | 2.97 | −40 | wcs | wcs | 2 |
| fast_hot_low | ff | 2.97 | 125 | bcs | bcs | 12 |
| slow_cold_fastrc | ss | 2.97 | −40 | bcs | bcs | 12 |
| fast_hot_slowrc | ff | 3.63 | 125 | wcs | wcs | 2 |
| tt_rc_split | tt | 3.3 | 27 | wcs | bcs | 4 |
| tt_rc_split_reverse | tt | 3.3 | 27 | bcs | wcs | 8 |

The trim code follows the passives' corner, because the search runs at 27 °C, and no crossing lands on an end of the range (0 or 15).

## Run

The figures are from this command, run on the design of commit a1d3d1a with signoff/crossings.toml as committed in 8f675c2, on two cores in 31 minutes:

```
signoff sim signoff/crossings.toml ac supply enable ramp loop advance \
    --corner slow_cold_high,slow_hot_low,slow_hot_high,fast_cold_low,fast_hot_low,slow_cold_fastrc,fast_hot_slowrc,tt_rc_split,tt_rc_split_reverse \
    --samples 0 -j 2 --out build/signoff/crossings
```

The two rows with mismatch samples were then run at the two crossings nearest a limit, fast_hot_low (gd_10k) and fast_cold_low (f_cross), with 30 samples each, in 8 minutes:

```
signoff sim signoff/crossings.toml ac supply --corner fast_hot_low,fast_cold_low --samples 30 -j 2 --out build/signoff/crossings_mc
```

## Worst case of each row

The margin is the distance of the worst value from the nearer limit, in percent of the window where the row has two limits, and in percent of the limit where it has one.

| Row | Limit | Worst | Crossing | Margin |
|---|---|---|---|---|
| gd_10k | −1.4 to −0.65 µs | −0.766 µs | fast_hot_low | 15.5% |
| gd_target | −1.15 to −0.85 µs, at tt | −0.977 µs | tt_rc_split_reverse | 42.3% |
| f_cross | at least 60 kHz | 69.78 kHz | fast_cold_low | 16.3% |
| gain_1k | −1 to 1 dB | −0.096 dB | fast_cold_low | 45.2% |
| gain_1k_mc | −1 to 1 dB, every sample | −0.142 dB | fast_cold_low, sample 17 | 42.9% |
| idd_active | at most 60 µA | 47.10 µA | slow_hot_high | 21.5% |
| idd_powerdown | at most 1 µA | 0.0025 µA | fast_hot_slowrc | 99.8% |
| enable_settle | at most 10 µs | 6.52 µs | fast_cold_low | 34.8% |
| enable_ramp | at most 10 µs | 3.75 µs | fast_cold_low | 62.5% |
| loop_gain | at least 40 dB | 62.84 dB | fast_hot_slowrc | 57.1% |
| idd_match | sigma/mean at most 0.05 | 0.0414 | fast_cold_low | 17.2% |
| advance_tone | −20 to 20% | −1.12% | fast_cold_low | 47.2% |
| advance_pulse | −20 to 20% | −0.157% | slow_cold_high | 49.6% |
| phase_margin (stretch) | at least 60° | 54.1° | slow_cold_fastrc | missed by 9.8% |
| startup (stretch) | at most 3 µs | 2.29 µs | slow_cold_high | 23.7% |

Every binding row and both rows of the project's own hold at every crossing. gd_target holds only at tt by the specification, so it is judged at the two crossings at 27 °C. Away from 27 °C the delay moves with the temperature part of the spread that the trim leaves (−1.22 µs at −40 °C, −0.78 µs at 125 °C), which gd_10k holds. The phase margin, a stretch row, misses 60° at seven of the nine crossings as it does at all three corners of the specification, which keeps daysa:corners:crossings open in signoff/pending. The model rows are measured only at tt and were not run here. Over the mismatch samples the supply current spreads by σ/mean = 0.0414 at fast_cold_low and 0.0216 at fast_hot_low, against 0.0301 at tt in the sign-off, and the gain stays within −0.142 dB.

## Every row at every crossing

The table is printed by `tclsh doc/crossings.tcl build/signoff/crossings/spec/values.csv CORNERS` from the run above, with the crossings in the order of the first table.

| Row | Unit | slow_cold_high | slow_hot_low | slow_hot_high | fast_cold_low | fast_hot_low | slow_cold_fastrc | fast_hot_slowrc | tt_rc_split | tt_rc_split_reverse |
|---|---|---|---|---|---|---|---|---|---|---|
| gd_10k | us | -1.1552 | -0.76649 | -0.76704 | -1.1538 | -0.76599 | -1.124 | -0.77926 | -0.98094 | -0.94251 |
| gd_target | us | -1.2215 | -0.78454 | -0.78509 | -1.2201 | -0.78403 | -1.1795 | -0.80084 | -1.0197 | -0.97683 |
| f_cross | kHz | 69.904 | 108.29 | 108.4 | 69.778 | 108.18 | 77.611 | 95.873 | 84.131 | 87.406 |
| gain_1k | dB | -0.095473 | -0.085217 | -0.086678 | -0.095784 | -0.087389 | -0.093486 | -0.092595 | -0.094388 | -0.091959 |
| idd_active | uA | 19.559 | 46.895 | 47.096 | 18.268 | 43.913 | 26.803 | 32.162 | 24.266 | 33.329 |
| idd_powerdown | uA | 1.907e-7 | 0.00073492 | 0.00084245 | 1.1726e-5 | 0.0020047 | 1.5778e-7 | 0.0024955 | 5.4622e-6 | 5.4624e-6 |
| enable_settle | us | 6.5176 | 4.2024 | 4.2007 | 6.5189 | 4.202 | 6.1016 | 4.4945 | 5.4375 | 5.2081 |
| loop_gain | dB | 63.07 | 66.557 | 66.631 | 62.938 | 66.43 | 66.718 | 62.841 | 64.713 | 64.968 |
| advance_tone | % | -1.116 | -0.46901 | -0.46723 | -1.1172 | -0.46887 | -0.96726 | -0.5495 | -0.78147 | -0.72111 |
| advance_pulse | % | -0.15746 | -0.052161 | -0.057039 | -0.1562 | -0.053632 | -0.12735 | -0.073998 | -0.10532 | -0.094912 |
| phase_margin | deg | 58.078 | 57.271 | 56.496 | 59.715 | 57.389 | 54.107 | 62.73 | 55.875 | 61.301 |
| startup | us | 2.2895 | 1.566 | 1.6427 | 2.2694 | 1.6371 | 1.821 | 1.9966 | 2.071 | 1.7481 |
| rmse_tone | % | 0.11961 | 0.050611 | 0.05051 | 0.11957 | 0.05057 | 0.10611 | 0.056434 | 0.083367 | 0.076655 |
| rmse_pulse | % | 0.024785 | 0.010961 | 0.010758 | 0.024791 | 0.010882 | 0.022255 | 0.011915 | 0.017609 | 0.016273 |
| loop_ugf | MHz | 1.2548 | 1.8823 | 1.8818 | 1.25 | 1.8661 | 1.8428 | 1.2734 | 1.4938 | 1.5964 |
| enable_ramp | us | 3.7455 | 2.0092 | 2.0053 | 3.7542 | 2.0065 | 3.4473 | 2.2185 | 2.902 | 2.7351 |
