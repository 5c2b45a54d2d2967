<!-- Written by daysa datasheet from the sign-off run in build/signoff/lpngd; do not edit -->
# lpngd datasheet

lpngd is a low-pass negative-group-delay (NGD) stage on the IHP SG13G2 kit. You place it in front of a sensor's converter, where it advances the sensor signal: below the group-delay crossing, OUT leads IN by about the magnitude of the group delay. A passive RC network gives the negative group delay and loses signal on the way, and an amplifier of gain 1/alpha behind it restores that loss. A four-bit code on TRIM0 to TRIM3 trims the delay.

This sheet is of the reference target.
Its figures are those of the sign-off run named below, judged against the rows of signoff/lpngd.limits.toml and signoff/stage.toml.

## Pins

| Pin | Direction | Function |
|---|---|---|
| IN | input | Signal input, at a common mode of VDD/2 |
| OUT | output | Advanced output, for a load of 5 pF |
| SENSE | input | Feedback tap; tie it to OUT at the load |
| EN | input | Enable; high (VDD) powers the stage and low (VSS) powers it down. Drive it from 3.3 V logic with a fast edge, such as the 10 ns of the enable testbench. An EN that rises over microseconds, from an RC filter or a weak driver, fails the row enable_settle, because at the slow and cold corners the bias can stay off for far longer than 10 µs |
| TRIM0 to TRIM3 | input | Delay trim code; TRIM3 switches the largest group, and a high bit connects its group. Drive each bit to VSS or VDD, because a 1.2 V core-logic high leaves its group unconnected |
| VDD | supply | Supply, 3.3 V ±10% |
| VSS | supply | Ground and substrate |

## Specification

Each row holds at every corner after extraction, where n/a marks a corner that the row leaves out. A corner's value is the worst of its runs; a stretch row gates nothing.

| Row | Description | Limit | Unit | tt | slow_cold | fast_hot | Mismatch or layout | Status |
|---|---|---|---|---|---|---|---|---|
| gd_10k | Group delay at 10 kHz | -1.4 to -0.65 | us | -0.93765 | -1.155 | -0.76663 |  | met |
| gd_target | Group delay at 1 kHz against the -1 us reference target | -1.15 to -0.85 | us | -0.97169 | n/a | n/a |  | met |
| f_cross | Group-delay zero crossing | at least 60 | kHz | 87.369 | 69.899 | 108.32 |  | met |
| gain_1k | Gain at 1 kHz | -1 to 1 | dB | -0.093474 | -0.095142 | -0.088789 |  | met |
| gain_1k_mc | Gain at 1 kHz, 30 mismatch samples | -1 to 1 | dB |  |  |  | worst -0.14642 of 30 samples at tt (from -0.14642 to -0.052919) | met |
| idd_active | Active supply current | at most 60 | uA | 28.179 | 19.469 | 44.115 |  | met |
| idd_powerdown | Power-down current, into VDD and into IN | at most 1 | uA | 5.475e-06 | 1.4579e-07 | 0.0024956 |  | met |
| enable_settle | Enable to output within 1% of its EN-high operating point, DC input | at most 10 | us | 5.2069 | 6.5214 | 4.2019 |  | met |
| loop_gain | Loop gain at 1 kHz, which keeps the closed-loop gain error under 1% | at least 40 | dB | 64.801 | 63.102 | 66.582 |  | met |
| advance_tone | Multi-tone advance against the AC group delay at 1 kHz | -20 to 20 | % | -0.71873 | -1.116 | -0.46746 |  | met |
| advance_pulse | Pulse advance against the AC group delay at 1 kHz | -20 to 20 | % | -0.095905 | -0.15311 | -0.058136 |  | met |
| model_delay | Behavioural model against the extracted block, group delay at 10 kHz | -10 to 10 | % | -1.1947 | n/a | n/a |  | met |
| model_gain | Behavioural model against the extracted block, gain at 1 kHz | -10 to 10 | % | -0.015991 | n/a | n/a |  | met |
| phase_margin | Phase margin by loop-gain probe | at least 60 | deg | 65.137 | 66.339 | 62.866 |  | met (stretch) |
| area | Block area | at most 50000 | um2 |  |  |  | 48712, the bounding box of lpngd | met (stretch) |
| noise | Integrated output noise, 1 Hz to 100 kHz | none | uV | 93.743 | 83.527 | 106.77 |  | measured (stretch) |
| startup | Enable to supply current within 1% of final | at most 3 | us | 1.9041 | 2.1869 | 1.688 |  | met (stretch) |
| rmse_tone | Multi-tone RMSE after the advance shift | none | % | 0.076116 | 0.1194 | 0.050431 |  | measured (stretch) |
| rmse_pulse | Pulse RMSE after the advance shift | none | % | 0.016142 | 0.024796 | 0.01068 |  | measured (stretch) |
| loop_ugf | Loop-gain unity frequency | none | MHz | 1.573 | 1.2964 | 1.9194 |  | measured (stretch) |
| enable_ramp | VDD ramping from 0 in 10 us with EN tied to it, to OUT within 1% of its EN-high operating point, after the ramp | at most 10 | us | 2.7318 | 3.8152 | 2.006 |  | met |
| idd_match | Spread of the active supply current over 30 mismatch samples, sigma over mean | at most 0.05 |  |  |  |  | sigma/mean 0.02994 of 30 samples at tt | met |

- gd_target: It holds only at tt: the reference target is set at the typical corner, and the gd_10k row holds the corners.
- model_delay: It holds only at tt: the behavioural model is fitted to the typical corner.
- model_gain: It holds only at tt: the behavioural model is fitted to the typical corner.

## Sign-off run

| Item | Value |
|---|---|
| Run | build/signoff/lpngd |
| Verdict | `SIGNOFF PASS lpngd: 8 passed; not applicable: goals` |
| Commit | 297fc5a |
| Date | 2026-12-25T17:38:53Z |

## Plots

![Group delay and gain](datasheet/ac.png)

Group delay and gain against frequency at each corner, after the delay trim.

![Enable and supply ramp](datasheet/enable.png)

OUT and the supply current after EN rises, and after the supply ramps up with EN tied to it, at each corner.

![Advance](datasheet/advance.png)

IN and OUT of the tone and pulse runs at tt, each about its mean and OUT at the rms of IN, with OUT shifted later by the advance measured in each run.
