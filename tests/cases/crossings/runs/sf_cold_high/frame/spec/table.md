| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output at 2 uA and 250 nA | at least 425, at most 575 | 431.2 | mV | sf_cold_high | 431.2 | 431.2 | met on the schematic |
| supply power | at most 0.8 | 0.4512 | mW | sf_cold_high | 0.4512 | 0.4512 | met on the schematic |
