| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| booster margin | at least 60 |  | deg |  |  |  | not measured |
