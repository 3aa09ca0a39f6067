# Wire estimates inside the OTA break its loop testbench

Wire estimates were added on the OTA's internal nodes (5 fF on tail, n1p and n1n, 3 fF on cm1, tref and ibn, 2 fF on each nulling-resistor node zp and zn) and on the CMFB's refresh-cap plates (2 fF each). A capacitor changes nothing at dc, but each set tipped one of the marginal operating points described in the note on the OTA loop testbench, and every run below was `signoff sim signoff/bollard_null.toml ota_loops` on the schematic.

| Estimates in place | Corner | Result |
|---|---|---|
| all of them, after the Miller network | tt | transfer case with cf1 on: gmin and source stepping and the transient fallback failed ("singular matrix, check node zp"), no margins at all (commit b1b1a3f) |
| all but zp and zn | tt | every case on the first solve, 73.9 degrees differential, 98.7 common mode (commits 206e1c2 and 03a1318) |
| all but zp and zn | ss_cold | reset case and transfer case at zero difference without a valid operating point after all five guesses, so both rows read 0 (commit 03a1318) |
| tail, tref and ibn only, and the refresh plates | ss_cold | the same two cases lost |
| tail, tref and ibn only, and the refresh plates | ff_hot | every case on the first solve, 70.0 degrees differential, 86.7 common mode |
| none (commit 5c6e642) | ss_cold | every case on the first solve, 77.7 degrees differential, 106.5 common mode |

The estimates inside the OTA and the CMFB were first taken out again. They were then put back (all but zp and zn, as in commit 03a1318), and the loop testbench's list of starting guesses was widened from five shifts of the outputs (0, -50, +50, -100 and +100 mV) to eleven, adding -200, +200, -300, +300, -500 and +500 mV. At ss_cold every case then met its dc constraints, the reset case at the sixth guess (-200 mV) and the transfer case at zero difference at the sixth, and the margins were 77.5 degrees differential and 106.4 common mode. tt gave 73.9 and 98.7 degrees and ff_hot 69.9 and 86.6 degrees, every case with a valid operating point (`signoff sim signoff/bollard_null.toml ota_loops --corner CORNER`, schematic, on the tree of commit 7d4bf8e).

With those estimates and eleven guesses, `make crossings` (runs on commit 60f3e70) stopped ota_loops at ff_cold_high and with wcs passives at tt. There ngspice's transient fallback of a failed operating point ended in "timestep too small", an error that voids the run before the next guess is tried. The estimates inside the OTA and the CMFB were therefore taken out once more (commit 456aace), and the wider list of guesses was kept. Wire estimates on the OTA's internal nodes stay undone until the loop testbench finds its operating point without ngspice's fallback, for example from a dc sweep of the supply out of a known state.

The nref sinks of the bias block were then cut for the first frame (note on the first frame's bias tail). With the amplifier's sink cut too, the testbench lost its operating point at tt in the same way, so that sink and the feed's went back to the quarter gate. `make crossings` on commit 5628879 still finds no operating point at ss_cold_low for the transfer cases with cf2 on, every guess ending about 2.23 V from the dc constraints, where every case met before. That crossing stands on the pending list. At tt, ss_cold and ff_hot every case solves, from the first guess but one.

## Operating point from released output pins

The loop testbench no longer relies on ngspice's own fallback. A cold solve of a transfer case at ss_cold_low fails gmin and source stepping even from a .nodeset of 18 OTA and CMFB nodes taken from a converged state, so no starting guess can repair it. Each case now starts with both outputs pinned at a guess (1.5 V, plus or minus half of vos in transfer) through 1 S and a 1 TH inductor, and a dc sweep of the pin strength (from 1 S down to 1 fS in 61 steps) lets the loop take the outputs over. The pins are then moved to where the sweep ended and set to 1 S again, which gives the solve before each ac analysis the answer for its hardest nodes. The inductors keep the pins off the ac sweep, as they do for cmc, capa and capb.

A case is valid only if cmc, capa and capb meet the inductors' dc constraints and the pinned solve matches the sweep's released end point at cmc, inp, inn, n1p and n1n, all together within 1 mV. Otherwise it prints zero margin and fails its row. A dc sweep of avdd from half the supply was tried first and reached every case at ss_cold_low, but its first point at tt (reset case with cf1 on, 1.65 V) went through the transient fallback, so it was not kept.

With that search in place, the estimates are back in full: 5 fF on tail, n1p and n1n, 3 fF on cm1, tref and ibn, 2 fF on zp and zn (all in the OTA's netlist), and 2 fF on each CMFB refresh plate. The runs below are `signoff sim signoff/bollard_null.toml ota_loops --corner CORNER` for tt, ss_cold and ff_hot and `signoff sim sweeps/crossings.toml ota_loops --corner CORNER` for the crossings, on the schematic, one run each on the tree of commit a7f59e9 (tt again on 40d2b09, same figures). Every case that solved did so with no transient fallback and within 1e-5 mV of its constraints.

| Corner | pm_differential_deg | pm_common_mode_deg | ota_gain_db | ota_supply_ua |
|---|---|---|---|---|
| tt | 73.94 | 98.78 | 82.85 | 53.96 |
| ss_cold | 77.51 | 106.46 | 84.59 | 53.46 |
| ff_hot | 69.88 | 86.63 | 80.06 | 54.63 |
| ss_cold_low | 74.28 | 102.78 | 83.67 | 53.46 |
| ss_hot_low | 71.94 | 97.16 | 81.41 | 55.43 |
| ff_hot_low | 72.43 | 95.95 | 81.26 | 54.09 |
| ff_cold_high | 75.42 | 99.09 | 83.54 | 52.46 |
| sf_cold_high | 74.62 | 100.90 | 84.01 | 52.89 |
| fs_cold_high | 75.78 | 100.04 | 83.55 | 53.65 |
| sf_hot_low | 71.67 | 97.10 | 81.52 | 54.45 |
| fs_hot_low | 72.70 | 96.21 | 81.82 | 55.07 |
| tt_passives_bcs | 70.72 | 93.15 | 81.42 | 53.96 |
| tt_passives_wcs | 76.99 | 103.44 | 83.84 | 53.96 |

At fs_hot_low the cold start of the reset case with cf1 on (outputs pinned at 1.5 V) first failed gmin and source stepping, and the transient fallback ended in "timestep too small", which voided the run. The same pinned start converged with the testbench's whole sc_amplifier left out. That block holds three level shifters, which are latches, and a .nodeset of each shifter's x and xb at the state its input sets (xfr low, cf1 and cf2 high) lets fs_hot_low solve every case with no transient fallback. Its row in the table above is from that deck, in the commit that adds the nodeset. Every other corner and crossing of the table was run again with it and gave the same margins to 0.01 degree, none with a transient fallback.

`signoff sim signoff/bollard_null.toml amplifier --corner tt` on commit a7f59e9 gave a gain of 2.0096, a final common-mode start-up error of 0.23 mV and 503.56 mV out for 250 mV between caps A and B.
