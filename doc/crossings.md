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

The figures are from this command, run on commit 02b36f6 with a clean tree, with three cores, in 19 minutes:

```
signoff sim signoff/crossings.toml ac supply enable ramp loop advance \
    --corner slow_cold_high,slow_hot_low,slow_hot_high,fast_cold_low,fast_hot_low,slow_cold_fastrc,fast_hot_slowrc,tt_rc_split,tt_rc_split_reverse \
    --samples 0 -j 3 --out build/signoff/crossings2
```

The two rows with mismatch samples were then run at the two crossings nearest a limit, fast_hot_low (gd_10k) and fast_cold_low (f_cross), with 30 samples each, in 5 minutes:

```
signoff sim signoff/crossings.toml ac supply --corner fast_hot_low,fast_cold_low --samples 30 -j 4 --out build/signoff/crossings2_mc
```

An earlier run of the same commands on commit a1d3d1a, before Rz was raised from 1.5/gm6 to 3/gm6, met every binding row as well, but left the phase margin below 60° at seven of the nine crossings (54.1° at slow_cold_fastrc at worst).

## Worst case of each row

The margin is the distance of the worst value from the nearer limit, in percent of the window where the row has two limits, and in percent of the limit where it has one.

| Row | Limit | Worst | Crossing | Margin |
|---|---|---|---|---|
| gd_10k | −1.4 to −0.65 µs | −0.766 µs | fast_hot_low | 15.5% |
| gd_target | −1.15 to −0.85 µs, at tt | −0.977 µs | tt_rc_split_reverse | 42.3% |
| f_cross | at least 60 kHz | 69.80 kHz | fast_cold_low | 16.3% |
| gain_1k | −1 to 1 dB | −0.096 dB | fast_cold_low | 45.2% |
| gain_1k_mc | −1 to 1 dB, every sample | −0.142 dB | fast_cold_low, sample 17 | 42.9% |
| idd_active | at most 60 µA | 47.10 µA | slow_hot_high | 21.5% |
| idd_powerdown | at most 1 µA | 0.0025 µA | fast_hot_slowrc | 99.8% |
| enable_settle | at most 10 µs | 6.53 µs | fast_cold_low | 34.7% |
| enable_ramp | at most 10 µs | 3.76 µs | fast_cold_low | 62.4% |
| loop_gain | at least 40 dB | 62.85 dB | fast_hot_slowrc | 57.1% |
| idd_match | sigma/mean at most 0.05 | 0.0414 | fast_cold_low | 17.2% |
| advance_tone | −20 to 20% | −1.12% | fast_cold_low | 47.2% |
| advance_pulse | −20 to 20% | −0.157% | slow_cold_high | 49.6% |
| phase_margin (stretch) | at least 60° | 60.4° | slow_cold_fastrc | 0.7% |
| startup (stretch) | at most 3 µs | 2.69 µs | fast_cold_low | 10.4% |

Every binding row and both rows of the project's own hold at every crossing. gd_target holds only at tt by the specification, so it is judged at the two crossings at 27 °C. Away from 27 °C the delay moves with the temperature part of the spread that the trim leaves (−1.22 µs at −40 °C, −0.78 µs at 125 °C), which gd_10k holds. The phase margin, a stretch row, holds 60° at every crossing, with the least margin at slow_cold_fastrc, where the slow MOS corner meets the fast passives. The model rows are measured only at tt and were not run here. Over the mismatch samples the supply current spreads by σ/mean = 0.0414 at fast_cold_low and 0.0216 at fast_hot_low, against 0.0301 at tt in the sign-off of 02b36f6, and the gain stays within −0.142 dB.

## Every row at every crossing

The table is printed by `tclsh doc/crossings.tcl build/signoff/crossings2/spec/values.csv CORNERS` from the run above, with the crossings in the order of the first table.

| Row | Unit | slow_cold_high | slow_hot_low | slow_hot_high | fast_cold_low | fast_hot_low | slow_cold_fastrc | fast_hot_slowrc | tt_rc_split | tt_rc_split_reverse |
|---|---|---|---|---|---|---|---|---|---|---|
| gd_10k | us | -1.1554 | -0.7666 | -0.76715 | -1.154 | -0.7661 | -1.1241 | -0.77939 | -0.98108 | -0.94263 |
| gd_target | us | -1.2217 | -0.78464 | -0.78519 | -1.2203 | -0.78414 | -1.1796 | -0.80097 | -1.0199 | -0.97694 |
| f_cross | kHz | 69.922 | 108.33 | 108.43 | 69.797 | 108.21 | 77.626 | 95.919 | 84.154 | 87.43 |
| gain_1k | dB | -0.095473 | -0.085217 | -0.086678 | -0.095785 | -0.087389 | -0.093486 | -0.092596 | -0.094388 | -0.091959 |
| idd_active | uA | 19.559 | 46.895 | 47.096 | 18.268 | 43.913 | 26.803 | 32.162 | 24.266 | 33.329 |
| idd_powerdown | uA | 2.0473e-7 | 0.00073493 | 0.00084248 | 1.1715e-5 | 0.0020047 | 1.7305e-7 | 0.0024955 | 5.4851e-6 | 5.484e-6 |
| enable_settle | us | 6.5187 | 4.2032 | 4.2015 | 6.5323 | 4.2028 | 6.1021 | 4.4963 | 5.4385 | 5.209 |
| loop_gain | dB | 63.082 | 66.569 | 66.644 | 62.95 | 66.443 | 66.732 | 62.851 | 64.726 | 64.978 |
| advance_tone | % | -1.1157 | -0.46913 | -0.46733 | -1.117 | -0.469 | -0.96706 | -0.54934 | -0.78114 | -0.72079 |
| advance_pulse | % | -0.15687 | -0.052054 | -0.05688 | -0.15567 | -0.0535 | -0.12703 | -0.07362 | -0.10492 | -0.094632 |
| phase_margin | deg | 64.141 | 63.898 | 62.92 | 66.174 | 63.994 | 60.403 | 69.274 | 62.05 | 67.93 |
| startup | us | 2.2844 | 1.5573 | 1.6343 | 2.6865 | 1.628 | 1.807 | 1.9906 | 2.0647 | 1.7357 |
| rmse_tone | % | 0.11946 | 0.050549 | 0.050446 | 0.11941 | 0.050508 | 0.10604 | 0.056343 | 0.083235 | 0.076529 |
| rmse_pulse | % | 0.02476 | 0.010918 | 0.010716 | 0.024764 | 0.010842 | 0.022221 | 0.011823 | 0.017582 | 0.016235 |
| loop_ugf | MHz | 1.2833 | 1.9389 | 1.9361 | 1.2814 | 1.9229 | 1.8977 | 1.3041 | 1.5352 | 1.6371 |
| enable_ramp | us | 3.7471 | 2.0104 | 2.0062 | 3.7561 | 2.0075 | 3.4494 | 2.2204 | 2.9033 | 2.7363 |
