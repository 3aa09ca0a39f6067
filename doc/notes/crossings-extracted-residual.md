# Residual on the extracted core

With the drawn core extracted (commit 530646f), the residual row is missed at every crossing, from 108.6 nA (tt, passives bcs) to 240.4 nA (ff, -20 C, 3.6 V) against at most 100 nA (Corner crossings, Locked rows). The same bench at the sign-off corner tt gives 169.3 nA on the extracted core and 8.9 nA with `--schematic`, and at tt with wcs passives 205.0 nA against 9.5 nA. These are single `signoff sim` runs of the residual bench on the same commit.

On the extracted core both caps lose charge over the integrate window at tt: capa falls from 0.795 V to 0.688 V and capb from 0.796 V to 0.603 V, while the schematic holds both within 5 mV. Current thus leaves both caps, and more of it leaves cap B.

Cause: not found. The schematic meets the row with margin, so the extracted netlist of ambient_compensator or correlating_integrator differs from the schematic in a connection or in a parasitic that the schematic lacks. Fix: none yet. The circuit and layout are unchanged by the crossings, and the case stays listed.

Cause and fix, found after these runs: the filtered Icg gate line in the drawn integrator carried 5.5 fF of coupling from the pre and phb lines, and the bench released pre 1 us before sampling, so a step on that line was still settling through the window (the notes Gate-line filters for the dynamic range and Residual bench started at power-up). The Icg filter was taken out of the integrator and the bench now runs a steady-state frame, which gives 15 nA at tt on the extracted core. The crossing record made after these changes has the current figures.
