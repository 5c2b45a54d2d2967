| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Group delay at 10 kHz | at least -1.4, at most -0.65 | -0.76648 | us | fast_hot | -1.1548 | -0.76648 | met |
| Group delay at 1 kHz against the -1 us reference target | at least -1.15, at most -0.85 | -0.97156 | us | tt | -0.97156 | -0.97156 | met |
| Gain at 1 kHz, 3 mismatch samples | at least -1, at most 1 | -0.10599 | dB | tt sample 3 | -0.10599 | -0.07093 | met |
| Loop gain at 1 kHz | at least 40 |  | dB |  |  |  | not measured |
| Enable to output within 1% of its EN-high operating point, DC input | at most 10 | 6.5193 | us | slow_cold | 4.2006 | 6.5193 | met |
| Multi-tone advance against the AC group delay at 1 kHz | at least -20, at most 20 | -1.1163 | % | slow_cold | -1.1163 | -0.46736 | met |
| Block area | at most 50000 | 57544 | um2 | the bounding box of lpngd | 57544 | 57544 | missed (stretch) |
| Enable to supply current within 1% of final | at most 3 | 2.1959 | us | slow_cold | 1.6951 | 2.1959 | met (stretch) |
| Multi-tone RMSE after the advance shift | no limit | 0.076247 | % | tt | 0.050497 | 0.11957 | measured (stretch) |
| VDD ramping from 0 in 10 us with EN tied to it, to OUT within 1% of its EN-high operating point, after the ramp | at most 10 | 3.8107 | us | slow_cold | 2.0049 | 3.8107 | met |
| Spread of the active supply current over 3 mismatch samples, sigma over mean | at most 0.05 | 0.015637 |  | tt, sigma/mean of 3 samples | 0.015637 | 0.015637 | met |
