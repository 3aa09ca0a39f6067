# Layout fault build lost a kit module

In the CI run of commit 52153df the build of the layout fault hold_capacitor_drawn_small (`make gds` on the patched copy) stopped: the kit's PCell library reported its own file via_stack_code.py missing while loading, so the first PCell came back empty and the layout script failed on it. The file was there before and after, and the same patched build run alone afterwards finished. The switch_drawn_wide build ran beside it in the same faults check. That CI run had been started with an empty environment, so its KLayout processes wrote bytecode into the kit's Python folders, which the machine's usual environment (PYTHONDONTWRITEBYTECODE=1) prevents.

Cause: not proven. Builds that write bytecode into the kit side by side are the likely one. Fix: `make gds` runs KLayout with PYTHONDONTWRITEBYTECODE=1, so that no build writes into the kit, and the bytecode folders that those runs had left under the kit were removed. The fault stays listed as a miss for its own reason.

It happened again in the CI run of commit 6a37d47, with the bytecode fix in place: the build of switch_drawn_wide stopped with the kit's PCell library unable to open its bondpad_code_pre.py in the temporary folder. The library (sg13g2_pycell_lib/__init__.py) writes each module that it preprocesses to the temporary folder under a fixed name, loads it and deletes it, so two KLayout processes loading the library at the same time can delete each other's file; the two layout faults' builds run side by side. That is also the likeliest cause of the via_stack_code.py loss above. Fix: `make gds` gives each KLayout run a temporary folder of its own (TMPDIR from mktemp -d, removed afterwards). Two `make gds` builds into separate folders, run side by side afterwards, both finished. A whole CI run after this fix was not run. In `signoff run signoff/bollard_null.toml --only faults` on a fresh clone of commit 216bce2, both layout faults' builds, run side by side, finished (cells of 65.52 by 37.66 and 39.66 um); that run had not ended when this was written.
