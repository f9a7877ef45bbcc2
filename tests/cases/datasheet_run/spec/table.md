| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| residual offset | at most 1000 | 33.4 | uV | ss_cold | 8.8 | 33.4 | met on the schematic |
| phase margin | at least 55 | 52.5 | deg | tt sample 2 | 52.5 | 80 | missed on the schematic |
| bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| model wake error | at most 10 |  | % |  |  |  | not measured |
| IMD3 improvement | at least 30 |  | dB |  |  |  | not measured (stretch) |
| loop gain at 100 Hz | at least -150, at most -50 | -145 |  | tt | -145 | -60 | met on the schematic |
| start-up time | at most 2 | 0.124 | us | ss_cold | 0.11 | 0.124 | met on the schematic |
