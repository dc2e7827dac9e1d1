| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain | at least 18 | 27.97 | dB | ss_hot | 27.97 | 29.25 | met on the schematic |
| Image rejection | at least 30 | 38.4 | dB | tt sample 1 | 38.4 | 45.1 | met on the schematic |
| Bias start-up | at most 5 |  | us |  |  |  | not measured |
| IF common mode | at least 0.25, at most 0.8 | 0.474 | V | tt | 0.474 | 0.476 | met on the schematic |
| Gain sigma | at most 0.25 | 0.173 | dB | tt, sigma of 3 samples | 0.173 | 0.173 | met on the schematic |
