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
