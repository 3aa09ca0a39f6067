# Gate-line filters for the dynamic range

The noise bench estimated 47.0 dB at tt and 45.8 dB at ff_hot against the stretch row's 54 dB, with the Icg and Ib1 mirror gate lines and their feeds as the largest terms (see the note on the bias mirrors). Three attempts were made on the schematic, each checked with `signoff sim signoff/bollard_null.toml noise` and the frame, startup and booster_loop benches at tt. The figures below are from those runs.

| Attempt | Change | Noise bench, tt | What stopped it |
|---|---|---|---|
| 1 | 1.6 Mohm rhigh and 2 pF cap_cmim low-pass, shorted by a switch on pre, on the Icg and booster-sink line of the integrator and on the Ib1 line of the compensator; memory at L = 8 um | 52.5 dB | pm_booster fell from 68 to 21 degrees |
| 2 | Ib1 mirror at L = 3 um; booster sink on a filter line of its own (1 pF) | 53.1 dB | pm_booster still 21 degrees |
| 3 | booster sink back on the unfiltered line; filter caps 1 pF | 50.9 dB (49.3 ff_hot, 52.3 ss_cold) | the drawn integrator coupled the phase and pre lines into the filtered Icg line |

The booster sink's gate must not sit at ac ground. Its gate-drain overlap then loads the M1 gate node in full, and that node's pole sets the loop's margin. With 2 pF caps the gate lines were still 2 mV (Icg) and 21 mV (Ib1 diode) from their final values at the end of the 5 us power-up hold, because the 1 uA diodes charge the filter caps, so the first frame read 465 mV against 490 mV in the third. 1 pF caps gave 490.2 mV in the first frame at tt.

In the drawn integrator the filtered Icg line carried 5.5 fF of coupling, 2.7 fF of it to prehv and 1.5 fF to the phb shifter and its input. A charge on a 1 pF node behind 1.6 Mohm stays for 1.6 us, so every phb edge moved Icg in step with the phase. The extracted tt frame read 557 mV, and 468 mV with only the couplings of that line removed from the netlist. The Icg filter was taken out of the integrator. The Ib1 filter stays in the compensator, which holds no phase lines, together with the memory at L = 8 um and the Ib1 mirror at L = 3 um. The extracted tt noise bench then reads 48.5 dB. The row is left unmet with its figures from the sign-off run in the README.
