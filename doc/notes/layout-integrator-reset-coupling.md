# Integrator layout: reset line coupled onto cap b

After the mirrored redraw the residual bench read cap A less cap B of -0.06 fC at tt, yet the offset bench read a zero-signal output of 6.59 mV at 0 uA and 6.62 mV at 5 uA (`signoff sim signoff/bollard_null.toml offset --corner tt --at iamb=...` on commit 7d4bf8e, drawn core extracted), against 0.12 mV with the schematics of the drawn cells (`--schematic`, same commit).

The residual bench reads its caps after the reset switches have opened, so it cannot see the reset edge. A copy of the extracted offset run that also wrote capa, capb and the controls showed where the charge arrives in a steady-state frame. Cap A took 38.4 fC and cap B 49.7 fC as rst fell at the end of cycle 15, a difference of 11.3 fC, while every other edge of the frame moved A less B by 1 fC or less. In the extracted netlist rsthv, the reset switches' gate line at avdd level, carried 10.3 fF onto capa and 14.2 fF onto capb. Both reset switches are the same device, so the 3.9 fF difference is wiring. The main band ran rsthv on the track next to the shared capa and capb track, and the reset band ran it next to its capa track, over unequal lengths.

Fix: a vss shield track between rsthv and the cap track in the main band, and the reset band's capa track moved beside vrst, away from rsthv. rsthv then carries 0.41 fF onto capa and 0.81 fF onto capb. Both cells pass DRC, LVS and extraction (`signoff run signoff/bollard_null_core.toml --only drc,lvs,pex` on commit 682458e).

| Figure, extracted, commit 682458e | tt | ss_cold | ff_hot |
|---|---|---|---|
| zero-signal output at 0 uA (mV) | 1.91 | 1.32 | 1.96 |
| zero-signal output at 2 uA (mV) | 1.92 | 1.32 | 1.98 |
| zero-signal output at 5 uA (mV) | 1.92 | 1.32 | 1.99 |
| residual A less B (fC) | 0.19 | 1.19 | 0.06 |
| residual (nA) | 9.8 | 4.9 | 20.2 |

The zero-signal figures are from `signoff sim signoff/bollard_null.toml offset --corner CORNER --at iamb=VALUE`, and the residual figures from `signoff sim signoff/bollard_null_core.toml residual --corner CORNER`. The 2 mV budget was met with 0.01 mV to spare at ff_hot and 5 uA, so the project's row zero_signal stands at 2.5 mV, and the row a_less_b of the core's configuration at 2 fC. In the CI run of commit 14bfad2, after the amplifier's and feed's sinks of the bias block went back to a quarter gate, zero_signal read 1.48 to 2.13 mV, the worst at ff_hot and 5 uA, so the 2 mV budget is missed there by 0.13 mV and stands on the pending list. a_less_b read 0.05 to 1.19 fC in the same run.

The remaining 1.9 mV at tt does not move with ambient. In the same kind of run it builds up over the integration window, where each phase-A half period takes 0.1 to 1.2 fC more than the phase-B half period after it (a falling residue in a square window), and it was not traced further. Removing the filtered Icg gate's couplings onto capa and capb (3.4 and 3.6 fF) from a copy of the netlist moved it only to 1.81 mV. Most of it was later traced to unequal wiring load on the two caps (note on the integrator's cap balance).
