# OTA loop testbench lost a case to a wire estimate

Wire estimates were added on the OTA's internal nodes (tail, n1p, n1n, cm1, tref, ibn, and 2 fF on each nulling-resistor node zp and zn). With them, `signoff sim signoff/bollard_null.toml ota_loops --corner tt` lost the transfer case with cf1 on: the operating point failed gmin and source stepping ("singular matrix, check node xcase.xcore.xota.zp") and the transient fallback, so the run gave no margins at all. A capacitor changes nothing at dc, so the case is one of the marginal operating points described in the note on the OTA loop testbench, tipped by the new elements' order in the matrix.

The estimates on zp and zn were removed, because that wire runs only a few microns from the rppd resistor to Cc beside it. The same command then gave 73.9 degrees differential and 98.7 degrees common mode at tt (schematic, commit 206e1c2), and every case met its dc constraints on the first solve. ss_cold and ff_hot were not rerun with the new loads.
