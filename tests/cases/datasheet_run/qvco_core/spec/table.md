| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quadrature error between the drawn core's I and Q tanks near 3.2 GHz, extracted | at most 2 | 0.4 | deg | ss | 0.3 | 0.4 | met |
