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

The estimates inside the OTA and the CMFB were therefore taken out again, and ota.spice and sc_amplifier.spice are as they were. The wire estimates on the amplifier's own ports and the bias lines between blocks stay. Estimates inside the OTA need an operating-point search in the loop testbench that does not depend on the matrix order, for example a dc sweep of the supply from a known state, and none was tried.
