| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| test-mode gain error, mismatch | at most 4 | 3.5 | % | tt sample 3 | 1.5 | 3.5 | not measured |
