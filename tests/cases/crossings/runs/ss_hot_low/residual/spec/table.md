| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| residual current | at most 100 | 130 | nA | ss_hot_low | 130 | 130 | missed on the schematic |
