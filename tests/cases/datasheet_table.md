| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency | at most 3.12 | 3.05 | GHz | ff | 2.75 | 3.05 | met on the schematic |
| Quadrature error under mismatch | at most 3 | 2.1 | deg | tt sample 2 | 0.2 | 2.1 | met on the schematic |
| Divider top frequency | at least 4 | 3.8 | GHz | ss | 3.8 | 4.6 | missed on the schematic |
| Small-signal gain | at least 20 | 24 | dB | tt | 24 | 26 | met |
| Lock time | at most 20 | 18 | us | tt | 17 | 18 | met on the schematic |
| Integrated jitter, stretch goal | at most 1 |  | ps |  |  |  | not measured (stretch) |
