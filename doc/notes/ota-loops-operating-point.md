# Operating point of the OTA loop testbench

Eight switch cases instantiated side by side in one deck failed the operating point (gmin and source stepping both failed), although each case converged on its own in under a second. The testbench now runs one case at a time, with alterparam and reset between cases. The transfer inputs and cmc have no dc path, so 1 TH inductors set the dc state (outputs vos apart, inputs at 1.15 V, cmc at the output common mode plus the ibp bias less vocm) and are open over the whole 10 Hz to 10 GHz sweep. The signoff netlist holds a cell only if the deck reaches an instance of it, so the deck also carries one whole sc_amplifier, held with both refresh phases on, which gives the quiescent current and the second-stage imbalance. A control-block variable named pi replaces the constant pi in later expressions, so plot names are kept in variables with other names.

At ss_cold (ss, 3.0 V, -20 C) the operating point of every case, and both operating points of the noise bench, fail gmin and source stepping and converge only through ngspice's transient fallback; signoff notes this for both benches. In the sign-off run that made the README's table, the ss_cold cases read 53.5 uA of OTA supply current and 85.2 dB of OTA gain in reset, against 54.0 uA and 83.4 dB at tt and 54.6 uA and 80.6 dB at ff_hot, so the fallback's state is the amplifier's working point and not a stuck one. Why the stepping fails at ss_cold alone was not looked into.

Later finding: the claim above holds for the reset cases only. Run one case at a time at ss_cold (ss, 3.0 V, -20 C), the transfer cases with outputs 1 V apart and the transfer case at zero difference with cf2 off converge only through the transient fallback, and its state is not the dc solution: the outputs of the case at 1 V apart sit at 1.92 V together instead of 2.02 V and 1.02 V, and in the zero-difference case cmc ends 0.27 V away from the value that the 1 TH inductor sets at dc. A .nodeset of the outputs at 1.5 V plus or minus half the difference, with cmc at vdd less 0.95 V, gave a true operating point in four of the five cases tried and lost the reset case with cf2 off, so the nodeset was not kept. The margins at ss_cold (77.7 degrees differential and 105.8 degrees common mode in the sign-off run of commit 35c134b) therefore come partly from operating points that are not the amplifier's, and the case stays listed.

Fix: the nodeset is now a starting guess that a case may change. Each case solves the operating point, checks the dc constraints of the 1 TH inductors (cmc, capa and capb within 1 mV of cmdc, osa and osb; the transient fallback's states missed them by 0.27 V to 1.9 V), and where they do not hold solves again with the nodeset of the outputs shifted by -50, +50, -100 and +100 mV. A case with no valid operating point prints zero margin and fails its row. Solver options (KLU, pivrel, rshunt, gmin, more iterations) were tried first in a copy of the deck at ss_cold and each lost a different case, so none is used. In `signoff sim ... ota_loops` at ss_cold, tt and ff_hot (one run each, schematic) every case holds within 1 mV; at ss_cold the transfer case at zero difference with cf1 needs the second guess and the others the first. At ss_cold the margins are now 77.65 degrees differential (unchanged, from the reset case) and 106.46 degrees common mode (105.79 before).

In the CI run of commit 29c0e91 the same held: every case met the constraints, with the second guess for that one case at ss_cold. The sign-off still notes for ota_loops that an operating point converged only by the transient fallback: that is the first solve of that case at ss_cold, whose state fails the check and is not used (the run log shows one transient fallback at ss_cold and none at tt or ff_hot).

The shifted guesses have since been replaced by output pins released in a dc sweep, described in the note "Wire estimates inside the OTA break its loop testbench" (section "Operating point from released output pins").
