| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| offset at 0 ambient, mismatch |  | -5 | mV | tt sample 2 | -5 | 3 | printed (stretch) |
| offset at 2 uA ambient, mismatch |  | 4 | mV | tt sample 2 | -2 | 4 | printed (stretch) |
