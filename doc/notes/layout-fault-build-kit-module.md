# Layout fault build lost a kit module

In the CI run of commit 52153df the build of the layout fault hold_capacitor_drawn_small (`make gds` on the patched copy) stopped: the kit's PCell library reported its own file via_stack_code.py missing while loading, so the first PCell came back empty and the layout script failed on it. The file was there before and after, and the same patched build run alone afterwards finished. The switch_drawn_wide build ran beside it in the same faults check. That CI run had been started with an empty environment, so its KLayout processes wrote bytecode into the kit's Python folders, which the machine's usual environment (PYTHONDONTWRITEBYTECODE=1) prevents.

Cause: not proven. Builds that write bytecode into the kit side by side are the likely one. Fix: `make gds` runs KLayout with PYTHONDONTWRITEBYTECODE=1, so that no build writes into the kit, and the bytecode folders that those runs had left under the kit were removed. The fault stays listed as a miss for its own reason.
