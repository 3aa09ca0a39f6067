# Booster margin on the extracted core

With the drawn core extracted (commit 530646f), booster_loop gives 15.5 to 39.0 degrees of phase margin at the crossings against at least 60 (Corner crossings, Locked rows). At ss, -20 C, 3.0 V and 1.08 V the extracted core gives 15.5 degrees and the schematic 66.0 degrees, and at the sign-off corner tt the extracted core gives 34.9 degrees. At every other crossing and at tt, the 4 uA operating point prints 373 to 378 degrees. The bench adds 180 degrees to a crossover phase that ngspice reports past +180 degrees without unwrapping it, so these figures are 360 degrees too high and the true margin at 4 uA is 13 to 17 degrees at the crossings and 14.8 degrees at tt. The bench's worst-of-both figure, pm_booster_deg, then reports the 10 uA margin and hides the lower one.

Cause: not found. The loop is broken at the port boost, which the architecture brings out so that the extracted cell is measured, and the loss of margin points to extra capacitance or a changed connection at boost, pd or the M1 gate in the extracted netlist. Fix: none yet, and the case stays listed.

Cause and fix, found after these runs: 2.5 fF from the mirror line ibn to vdump in the drawn integrator closed a second path around the booster (the note Booster margin on the extracted integrator). The drops were separated and the booster widened, which gave 64 degrees on the extracted cell at tt. The loop benches now bring the margin into -180 to 180 degrees before taking the worst. The crossing record made after these changes has the current figures.
