| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| residual current | at most 100 | 27.5 | nA | sf_cold_high | 27.5 | 27.5 | met on the schematic |
