| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| booster margin | at least 60 | 64.2 | deg | ss_hot_low | 64.2 | 64.2 | met on the schematic |
