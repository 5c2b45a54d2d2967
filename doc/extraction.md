# The extracted stage against its schematic

The schematic figures come from the sign-off run at commit 8eb9b67, the last one before the stage was laid out, in which every testbench ran on the schematic. The extracted figures come from `signoff run signoff/lpngd.toml` on the commit that last changed this report, after NGD was brought level with the OTA's INP label, in which every testbench ran on the stage extracted by Magic with parasitics "rc". Each row gives the corner or sample where the figure lies nearest its limit, in each run.

| Row | Limit | Schematic | Extracted |
|---|---|---|---|
| gd_10k | −1.4 to −0.65 µs | −0.7590 µs at fast_hot | −0.7665 µs at fast_hot |
| gd_target | −1.15 to −0.85 µs | −1.0373 µs at tt | −0.9716 µs at tt |
| f_cross | at least 60 kHz | 70.41 kHz at slow_cold | 69.88 kHz at slow_cold |
| gain_1k | −1 to 1 dB | −0.0964 dB at slow_cold | −0.0952 dB at slow_cold |
| gain_1k_mc | −1 to 1 dB | −0.1657 dB, tt sample 6 | −0.1393 dB, tt sample 17 |
| idd_active | at most 60 µA | 44.35 µA at fast_hot | 44.07 µA at fast_hot |
| idd_powerdown | at most 1 µA | 0.0037 µA at fast_hot | 0.0025 µA at fast_hot |
| enable_settle | at most 10 µs | 6.43 µs at slow_cold | not measured at slow_cold |
| loop_gain | at least 40 dB | 62.34 dB at slow_cold | 63.06 dB at slow_cold |
| enable_ramp (the project's own) | at most 10 µs | 3.68 µs at slow_cold | not measured at slow_cold |
| idd_match (the project's own) | σ/mean at most 0.05 | 0.0281 | 0.0301 |

The extracted stage meets every binding row that it is measured on. At tt its trim search takes code 5 where the schematic's takes code 6, because the wiring at NGD adds to C, and the delay at 1 kHz moves from −1.037 to −0.972 µs inside the window.

At slow_cold the enable testbench voids its run on the extracted stage. After the supply ramp with EN tied to VDD, OUT ends at 0.1 mV instead of its EN-high level, so neither enable_settle nor enable_ramp is measured there. In a run of the ramp alone over 300 µs on the same extracted netlist, OUT reaches 1.3 V 105 µs after the ramp, and the start-up node KICK is at only 0.56 V 30 µs after it. KICK carries 39.9 fF of extracted wiring, since it runs through two channels of the OTA and its trunk, while the schematic counts only the devices on it. Both rows stay open in signoff/pending with those figures, and the fault no_startup, which must turn enable_settle from pass to fail, is open with them.

The stretch rows move as well: the phase margin by the loop-gain probe falls from 62.7° to 56.6° at fast_hot, below the 60° of its row, and the stage's area is 57,544 µm² against 50,000 µm².

## Capacitance at NGD

The sizing counts 20 fF of routing at NGD beside the resistor chains, the trim switches and the OTA's input. The extracted netlist holds 132.9 fF of wiring capacitance on NGD, the sum of every parasitic capacitor on its nodes. Of that, 47.4 fF lies in the OTA, mostly on its INP trunk, which runs the height of the OTA on Metal4 (tests/ota_layout.test extracts the OTA alone), and the rest on the network's lanes and plate straps and on the route between the two cells. Against the 11.17 pF of C the excess is about 1%, which the trim takes up at every corner in the run above.
