# Integrator layout: unequal wiring load on caps a and b

After the reset line was shielded (note on the reset line's coupling onto cap b) the zero-signal output still read 2.01 to 2.13 mV at tt and ff_hot in the CI run of commit 14bfad2, against 0.12 mV with the schematics of the drawn cells. It hardly moved with ambient (2.01, 2.02 and 2.03 mV at 0, 2 and 5 uA at tt).

The extracted netlist of commit 5a12662 put 83.1 fF of wiring on capa and 90.4 fF on capb, almost all of the difference (55.3 against 64.0 fF) to vss. The metal areas of the two nets are within 4 um² of each other, so the difference is in what runs beside them. Cap b's reset switch sits at the far end of the main band, so cap b's track ran 92 um between the vss shields on either side of it. Cap a's reset switch is in the reset band above, reached by its riser, and its track in the main band ran only 54 um.

A difference of wiring load does not cancel at the transfer. Each cap hands the amplifier its charge measured from the amplifier's input level, and the caps sit at vrst (0.79 V at tt) plus their small integrated swing, so a difference of load gives an output in proportion to vrst less that level. A copy of the extracted offset run at tt and 0 uA with 7.3 fF added from capa to vss read 1.18 mV in place of 2.01 mV, about 0.11 mV a femtofarad.

Fix: cap a's track in the main band runs on 24 um past its riser, over pha's logic, as cap b's runs over phb's. That brings capa to 90.3 fF against 90.4 fF on capb. Both cells pass DRC, LVS and extraction (`signoff run signoff/bollard_null_core.toml --only drc,lvs,pex`).

| Figure, extracted, tree of commit 5a12662 with the fix | tt | ss_cold | ff_hot |
|---|---|---|---|
| zero-signal output at 0 uA (mV) | 1.19 | 0.78 | 1.11 |
| zero-signal output at 5 uA (mV) | 1.19 | not run | 1.11 |
| residual A less B (fC) | 0.19 | 1.18 | 0.06 |
| residual (nA) | 9.8 | 4.9 | 20.2 |

The zero-signal figures are from `signoff sim signoff/bollard_null.toml offset --corner CORNER --at iamb=VALUE`, and the residual figures from `signoff sim signoff/bollard_null.toml residual --corner CORNER`. The remaining 0.8 to 1.2 mV was not traced. The project's row zero_signal now stands at the 2 mV budget.
