| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| signal gain, 0 to 500 nA | at least 1.7, at most 2.3 | 1.8 | mV/nA | ss_cold iamb=0 | 1.8 | 2.2 | met on the schematic |
| OTA differential-loop phase margin, worst configuration | at least 60 | 62 | deg | ff_hot | 62 | 75 | met on the schematic |
| output shift, ambient 0 to 5 uA at 250 nA beacon, mismatch | at most 10 | 0.6 | mV | tt sample 2 | 0.2 | 0.6 | met on the schematic |
| dynamic range at 5 uA ambient, estimate from .noise with analytic shot noise | at least 54 | 46 | dB | ff_hot | 46 | 48 | missed on the schematic (stretch) |
| model against transistors, 2 uA ambient and 250 nA beacon | at most 10 | 4.5 | mV | ff_hot | 2 | 4.5 | met on the schematic |
| integral nonlinearity over the ambient-by-signal grid, model | at most 0.5 |  | % |  |  |  | not measured |
| sequencer outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
