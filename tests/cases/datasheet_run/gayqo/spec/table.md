| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency, highest bank code and lowest fine code | at most 3.12 | 3.05 | GHz | ff | 2.75 | 3.05 | met on the schematic |
| Power of the analog blocks in lock | at most 45 | 28.5 | mW | tt | 28.5 | 28.5 | met on the schematic |
| Integrated jitter, 10 kHz to 50 MHz, limit cycle included (estimate from device noise) | at most 1.5 |  | ps |  |  |  | not measured |
| Highest input frequency divided by 32 without a slip | at least 4 | 3.9 | GHz | ss | 3.9 | 4.6 | missed on the schematic |
