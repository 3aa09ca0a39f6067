# Test-mode gain low at the light codes

The test_mode bench once ran code 8 alone, the heaviest single leg, and read 0.9 to 3.1% low over its ten mismatch samples. Run at every code against an optical step of the same current (commit 8801a4a, tt, no mismatch), it read:

| Code | 1 | 2 | 4 | 8 | 15 |
|---|---|---|---|---|---|
| test-mode gain against optical gain | -15.09% | -7.53% | -3.77% | -1.93% | -3.95% |

Each leg that was on lost about 9 mV of output whatever its weight, and code 15 lost the sum of its four legs. The DC weights were right. The injector bench's operating points put codes 1, 8 and 15 within 0.2% of their nominal currents at every crossing (crossing record).

Cause. The steering switches xon0 to xon3 are minimum PMOS whose gates swing the whole of avdd on the clock edges that start phase A and phase B. As a leg turns on at the start of A its switch takes gate and channel charge from pd, which the booster passes on to cap A. As it turns off at the start of B the charge comes back and lands in cap B. The two add in A less B, so the loss follows the phases exactly as a signal would. When the fault was found, switches twice as wide were tried at tt and raised the loss from 9.0 to 21.6 mV at code 1, so a smaller switch was no remedy. The optical path has no switch on pd and does not see the error.

Fix. Each code leg's steering pair has a replica on the other outputs of the same level shifter, made of the same two switches and an off copy of the leg's cascode for the junction on its node, and carrying no current. The replica's switch on pd turns off as the leg turns on and on as the leg turns off, so at every phase edge pd receives one turn-on and one turn-off charge. They land in cap A and cap B alike and cancel in the difference, however the charge splits between the caps around the edge, because both come from one shifter on one clock edge. The 2 uA leg switches only at frame edges and has no replica.

After the fix, the test_mode bench without mismatch on commit 504813a (`signoff sim signoff/bollard_null.toml test_mode --corner tt,ss_cold,ff_hot --samples 0`, extracted core):

| Corner | code 1 | code 2 | code 4 | code 8 | code 15 | optical gain |
|---|---|---|---|---|---|---|
| tt | -0.78% | -0.48% | -0.32% | -0.23% | -0.24% | 1.9682 mV/nA |
| ss_cold | -0.68% | -0.49% | -0.41% | -0.30% | -0.21% | 1.7967 mV/nA |
| ff_hot | -0.17% | -0.25% | -0.19% | -0.20% | -0.13% | 2.1770 mV/nA |

The optical frames moved by at most 0.02 mV. With mismatch the light codes spread the most, because code 1 is one unit device against the 32 of the reference. The 30 fixed-seed samples of `make mismatch SETS=test_mode` on commit 504813a (mismatch record) read 0.56 to 3.20% at their worst code, 3.20% at code 1 of sample 16, and code 1 alone spans -3.20 to +2.03% (sigma 1.19%, mean -0.56%). In the CI run of commit 40d1770, test_gain's ten samples read 0.56 to 2.68%, the worst at tt sample 2.
