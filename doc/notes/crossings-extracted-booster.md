# Booster margin on the extracted core

With the drawn core extracted (commit 530646f), booster_loop gives 15.5 to 39.0 degrees of phase margin at the crossings against at least 60 (Corner crossings, Locked rows). At ss, -20 C, 3.0 V and 1.08 V the extracted core gives 15.5 degrees and the schematic 66.0 degrees, and at the sign-off corner tt the extracted core gives 34.9 degrees. At tt the 4 uA operating point prints 374.8 degrees, a phase that has wrapped past the crossover, so only the 10 uA figure is meaningful there.

Cause: not found. The loop is broken at the port boost, which the architecture brings out so that the extracted cell is measured, and the loss of margin points to extra capacitance or a changed connection at boost, pd or the M1 gate in the extracted netlist. Fix: none yet, and the case stays listed.
