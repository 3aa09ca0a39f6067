| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| residual current | at most 100 | 25 | nA | tt | 25 | 25 | met on the schematic |
| residual current, mismatch | at most 100 | 120 | nA | tt sample 2 | 20 | 120 | missed on the schematic |
