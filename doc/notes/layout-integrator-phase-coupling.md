# Integrator layout: phase lines coupled onto the bias lines

On the extracted integrator of commit 86f24d4 the residual bench reads cap A less cap B of 30.18 fC at tt, against -0.19 fC on the schematic (`signoff sim signoff/bollard_null_core.toml residual --corner tt`, with and without `--schematic`). The hold steps by -0.42 mV as cmp falls and then moves by 0.001 mV over the window, so the compensator's memory takes no part in it.

The coupling was found on copies of the extracted run. The deck and netlist that the run above left in build/ were copied, capacitors of the integrator's extracted netlist were removed from the copy by class, and the copy was run with ngspice as the sign-off runs it. Each row is one such run at tt.

| Capacitors removed from the copy | Count | Total | A less B |
|---|---|---|---|
| none | 0 | 0 | 30.18 fC |
| every coupling of pha's nets (input, shifter, logic and enable lines) | 130 | 62.7 fF | 32.73 fC |
| every coupling of phb's nets | 99 | 66.0 fF | -4.11 fC |
| every coupling of dmp's nets | 106 | 72.4 fF | 30.68 fC |
| phb's nets to capb | 10 | 9.01 fF | 29.98 fC |
| phb's nets to ibp | 2 | 2.32 fF | 0.54 fC |
| every phase net to ibp | 5 | 4.38 fF | 28.33 fC |
| pha's nets to ibn | 2 | 0.23 fF | 6.73 fC |
| pha's nets to vg2, pd, vcn, vdump, boost, gate, tail, drain1 and sense | 13 | 1.75 fF | 23.45 fC |

The offset comes from the enable lines of the phase switches coupling onto the bias lines that run on the tracks beside them. The lines that set a current at once are the most sensitive. ibn, the gate line of the Icg sink and of the booster sink, carries 0.23 fF from pha's enable lines against 0.05 fF from phb's, and that difference of 0.18 fF alone is worth 23.5 fC. A charge on ibn moves Icg in step with the phase, and the current it takes lands in whichever cap is connected. The rest of the offset comes from pha's lines onto vg2, pd and vcn (6.7 fC together).

ibp is the lightest of the bias lines, a cascoded current into one 2 um diode. In the waveform of the copy it jumps by 240 mV at a phase edge. Each enable line's own coupling onto it (2.0 fF from pha's enb, 2.3 fF from phb's) is worth about 28 to 30 fC, and the two nearly cancel only because both lines switch at the same edges with the same swing. Removing one of them leaves the other's effect. The coupling runs along the empty track that separated the enable tracks from ibp. The capacitance onto capb and onto the other cap lines, though larger, returns over each period and leaves no net charge.

Fix: a vss shield track between the enable and logic tracks and every bias or high-impedance track, and the pha and phb enable lines drawn as mirror images so that what remains couples equally and in opposite directions. The filtered Icg gate line that the revised schematic adds carries the same hazard with a 6.4 us time constant, so it is shielded on both sides and reached by no phase line. The redrawn cell and its figures are in the note on the mirrored switch cluster and the filtered Icg gate.
