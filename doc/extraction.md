# The extracted stage against its schematic

The schematic figures come from the sign-off run at commit 8eb9b67, the last one before the stage was laid out, in which every testbench ran on the schematic. The extracted figures come from `make signoff` at commit 297fc5a, with the divider under the OTA, in which every testbench ran on the stage extracted by Magic with parasitics "rc". Each row gives the corner or sample where the figure lies nearest its limit, in each run.

| Row | Limit | Schematic | Extracted |
|---|---|---|---|
| gd_10k | −1.4 to −0.65 µs | −0.7590 µs at fast_hot | −0.7666 µs at fast_hot |
| gd_target | −1.15 to −0.85 µs | −1.0373 µs at tt | −0.9717 µs at tt |
| f_cross | at least 60 kHz | 70.41 kHz at slow_cold | 69.90 kHz at slow_cold |
| gain_1k | −1 to 1 dB | −0.0964 dB at slow_cold | −0.0951 dB at slow_cold |
| gain_1k_mc | −1 to 1 dB | −0.1657 dB, tt sample 6 | −0.1464 dB, tt sample 27 |
| idd_active | at most 60 µA | 44.35 µA at fast_hot | 44.12 µA at fast_hot |
| idd_powerdown | at most 1 µA | 0.0037 µA at fast_hot | 0.0025 µA at fast_hot |
| enable_settle | at most 10 µs | 6.43 µs at slow_cold | 6.52 µs at slow_cold |
| loop_gain | at least 40 dB | 62.34 dB at slow_cold | 63.10 dB at slow_cold |
| enable_ramp (the project's own) | at most 10 µs | 3.68 µs at slow_cold | 3.82 µs at slow_cold |
| idd_match (the project's own) | σ/mean at most 0.05 | 0.0281 | 0.0299 |

The extracted stage meets every binding row that it is measured on. At tt its trim search takes code 5 where the schematic's takes code 6, because the wiring at NGD adds to C, and the delay at 1 kHz moves from −1.037 to −0.972 µs inside the window.

The stretch rows on phase margin, area and start-up are met on the extracted stage in that run: 62.9° at fast_hot against 60°, 48,712 µm² against 50,000 µm², and 2.19 µs at slow_cold against 3 µs. The sections below give how the first two were reached. Before, the phase margin was 56.6° at fast_hot and the area 57,544 µm².

## Phase margin

The extraction adds wiring to the OTA's high-impedance nodes: 80 fF at X1, the second stage's gate, 131 fF at OUT and 69 fF at SENSE, which meet at the load, and 67 fF at FB, the divider's tap, against a few fF on the schematic. X1 and OUT set the output pole, and FB sets the pole of the divider's resistance with the input pair's gate capacitance. Together they cost 5 to 6° at the three corners, from 64.4°, 65.0° and 62.7° on the schematic to 58.8°, 59.9° and 56.6° on the extraction, with Rz = 1.5/gm6. In tests/loop.test the same wiring added to the schematic takes 4.7 to 5.5° off the margin. DAYSA's sizing now counts that wiring of the extracted reference stage in its prediction, and Rz is now 3/gm6, which moves the zero of Rz and CC into the left half-plane below the output pole and leaves the GBW, the supply current and τamp unchanged.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Predicted phase margin, Rz = 3/gm6, wiring counted | 66.6° | 68.4° | 63.6° |
| Loop probe on the schematic with that wiring added | 66.1° | 67.2° | 64.0° |
| Loop probe on the extracted stage, divider beside the OTA | 65.2° | 66.4° | 62.9° |
| Loop probe on the extracted stage, divider under the OTA | 65.1° | 66.3° | 62.9° |
| startup_us on the extracted stage, divider under the OTA | 1.90 µs | 2.19 µs | 1.69 µs |

The extracted figures with the divider beside the OTA are from `make signoff` at commit 02b36f6, and those with the divider under it from `make signoff` at commit 297fc5a. Both ended in SIGNOFF PASS with every binding row met. The schematic figures are from tests/loop.test loop-wired-\*, which holds the prediction to that probe within 3°. The wiring is the reference stage's, measured once on its extraction with the divider beside the OTA, and not worked out from each target's floorplan. With the divider under the OTA, the routes of SENSE and FB to the channel are shorter: the extraction at 297fc5a holds 80.2 fF at X1, 132.5 fF at OUT, 57.9 fF at SENSE and 60.6 fF at FB, each the sum of the parasitic capacitors between that net and the others. So the estimate of 200 fF at OUT with SENSE and 67 fF at FB lies 10 fF and 6 fF above the wiring of the smaller floorplan, and the prediction stays within 2.1° of the extracted margin in both. The same estimate holds on the two other targets that were signed off at 297fc5a, one with each floorplan:

| Target, floorplan | Predicted, tt / slow_cold / fast_hot | Extracted, tt / slow_cold / fast_hot | Largest gap |
|---|---|---|---|
| reference, under | 66.6° / 68.4° / 63.6° | 65.1° / 66.3° / 62.9° | 2.1° |
| targets/sensor7.tcl, under | 66.6° / 68.4° / 63.6° | 65.0° / 66.2° / 62.7° | 2.2° |
| targets/fast120.tcl, beside | 66.5° / 68.3° / 63.4° | 65.0° / 66.2° / 62.7° | 2.1° |

The predictions are those of each target's sizing report, and the extracted margins are from `make signoff` at 297fc5a for each target. The prediction lies above the extraction at every corner, by 0.7° to 2.2°, within the 3° that tests/loop.test holds it to against the schematic probe.

The start-up row holds at every corner and at every crossing corner (at most 2.69 µs, at fast_cold_low in doc/crossings.md), so it was not studied further.

## Area

The three cells of the reference hold 38,622 µm²: the network 126.7 by 153.9 µm, the OTA 130.2 by 123.2 µm and the divider 70.4 by 43.8 µm. The stage draws them in one of two floorplans, whichever gives the smaller stage (README, section "The stage"):

| Target | Floorplan | Stage | Area | Other floorplan, foreseen |
|---|---|---|---|---|
| reference | divider under the OTA | 270.35 × 180.18 µm | 48,712 µm² | beside: 57,544 µm², as drawn at 02b36f6 |
| targets/sensor7.tcl | divider under the OTA | 291.05 × 185.66 µm | 54,036 µm², above the stretch row | beside: 67,920 µm² |
| targets/fast120.tcl | divider beside the OTA | 307.63 × 154.50 µm | 47,529 µm² | under: 48,401 µm² |

sensor7's network, 147.4 by 174.7 µm for its 1.5 µs at 60 kHz, sets the height of its stage, and the OTA and the divider fill the width beside it, so its stage misses the 50,000 µm² that the reference holds; only a network or an OTA of another aspect would bring it lower. With the divider beside the OTA, the reference stage was one row of cells, 349.1 µm wide and as high as the network. Under the OTA the divider takes the room below it that the OTA left empty when it was raised to the network's NGD lane. The OTA is raised 3 µm above the divider instead, and NGD rises on Metal5 1 µm left of the OTA to the foot of the INP trunk. That adds about 22 µm of Metal5 to NGD, whose extracted wiring is 134.0 fF by the same sum. Every row of the first table moves by less than 1% of its window, or of its limit where it has one bound, between the two floorplans' runs. The stage areas are the sign-off's lpngd.area_um2, the bounding box of the GDS, from `make signoff` at 297fc5a for each target, each of which ended in SIGNOFF PASS, and the areas of the other floorplan are those that the layout script foresees and prints at commit a587ff6. That commit changed only the estimate, and its GDS of each of the four targets is the same as that of 297fc5a by KLayout's layout comparison.

## Start-up after a supply ramp

The start-up node KICK carries 39.9 fF of extracted wiring, since it runs through two channels of the OTA and its trunk, while the schematic counts only the devices on it. With the leak drawn from VBP, that node charged at 13 pA on the extracted stage at slow_cold, and OUT settled about 105 µs after a supply ramp (design review, finding S5). With the leak drawn from VDD, the extracted stage settles within 6.1 µs of the end of every ramp in the table below.

The table comes from `signoff sim` runs of the ramp testbench with `--at t_ramp=1u,10u,100u` and of the enable testbench, on the commit that last changed this report, through a configuration that includes signoff/lpngd.toml and adds the corners below. Each run searches its trim code at 27 °C and measures at its own corner. The last column repeats the 1 µs ramp, the slowest at every corner, with a 40 fF capacitor from KICK to VSS added to the testbench, because the wiring of KICK follows the floorplan. Times are in µs after the end of the ramp, and after the EN edge for the EN step.

| Corner | MOS, VDD, temperature, passives | Ramp 1 µs | Ramp 10 µs | Ramp 100 µs | EN step | Ramp 1 µs, KICK + 40 fF |
|---|---|---|---|---|---|---|
| tt | tt, 3.3 V, 27 °C, typical | 4.73 | 2.73 | 0.16 | 5.21 | 4.73 |
| slow_cold | ss, 2.97 V, −40 °C, wcs | 6.05 | 3.81 | 0.49 | 6.52 | 6.10 |
| fast_hot | ff, 3.63 V, 125 °C, bcs | 3.73 | 2.00 | 0.00 | 4.20 | 3.73 |
| slow_cold_high | ss, 3.63 V, −40 °C, wcs | 6.03 | 3.75 | 0.49 | 6.52 | 6.04 |
| slow_cold_high_fastrc | ss, 3.63 V, −40 °C, bcs | 5.62 | 3.41 | 0.35 | 6.10 | 5.62 |
| slow_cold_fastrc | ss, 2.97 V, −40 °C, bcs | 5.64 | 3.45 | 0.35 | 6.10 | 5.67 |
| slow_hot_low | ss, 2.97 V, 125 °C, bcs | 3.74 | 2.01 | 0.00 | 4.20 | 3.76 |
| slow_hot_low_slowrc | ss, 2.97 V, 125 °C, wcs | 4.04 | 2.23 | 0.00 | 4.50 | 4.06 |
| slow_hot_high | ss, 3.63 V, 125 °C, bcs | 3.74 | 2.01 | 0.00 | 4.20 | 3.74 |
| fast_cold_low | ff, 2.97 V, −40 °C, wcs | 6.03 | 3.75 | 0.49 | 6.52 | 6.04 |
| fast_cold_fastrc | ff, 2.97 V, −40 °C, bcs | 5.62 | 3.41 | 0.35 | 6.10 | 5.63 |
| fast_hot_low | ff, 2.97 V, 125 °C, bcs | 3.74 | 2.01 | 0.00 | 4.20 | 3.74 |
| fast_hot_slowrc | ff, 3.63 V, 125 °C, wcs | 4.02 | 2.22 | 0.00 | 4.49 | 4.02 |
| tt_rwcs_cbcs | tt, 3.3 V, 27 °C, resistors wcs, capacitors bcs | 4.96 | 2.90 | 0.23 | 5.44 | 4.96 |
| tt_rbcs_cwcs | tt, 3.3 V, 27 °C, resistors bcs, capacitors wcs | 4.74 | 2.74 | 0.16 | 5.21 | 4.74 |

With 40 fF more on KICK, the 10 µs and 100 µs ramps settle within 0.16 µs of the figures above at every corner. The supply current comes within 1% of its EN-high value at most 2.14 µs after a ramp (slow_hot_low_slowrc, 1 µs), and at most 3.89 µs with 40 fF more on KICK (slow_cold, 1 µs), so the bias itself starts within a few microseconds, and the rest of the settling is the network's own after IN has followed the supply. Every case meets the 10 µs of the enable rows.

## Capacitance at NGD

The sizing counts 20 fF of routing at NGD beside the resistor chains, the trim switches and the OTA's input. The extracted netlist of `make signoff` at commit 297fc5a holds 134.0 fF of wiring capacitance on NGD, the sum of every parasitic capacitor between its nodes and those of other nets. Of that, 47.4 fF lies in the OTA, mostly on its INP trunk, which runs the height of the OTA on Metal4 (tests/ota_layout.test extracts the OTA alone), and the rest on the network's lanes and plate straps and on the route between the two cells. Against the 11.17 pF of C the excess is about 1%, which the trim takes up at every corner in that run.
