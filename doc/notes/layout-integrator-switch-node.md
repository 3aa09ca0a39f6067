# Integrator layout: capacitance of the switch node

The first drawing of correlating_integrator placed every transistor in one band, an NMOS row under a channel of Metal3 tracks and a PMOS row over it, with the three gates, M2 and the Icg cascode in the middle of the band. Magic's extraction gave 24 fF of wiring on sense, four times the 6 fF that the gain budget allows for both cells and the wire between them. The NMOS row is 12 um tall because of the booster sink (four 12 um fingers), so each stub from a small NMOS on sense ran 15 um up to its track, beside the stubs of the enable lines, and the port stub ran the same distance down to the cell edge. The stubs from the PMOS crossed about twenty tracks of other nets.

Aligning the small devices of both rows to the channel brought sense to 13 fF. The fix that was kept draws the switch node apart from the channel. The three gates, M2 and the Icg cascode sit in one row at the bottom edge, with their sense terminals joined by a Metal1 bar under the devices and the port on a short Metal2 stub from that bar. No track crosses sense. Extracted wiring on sense is now 2.8 fF, of which 1.6 fF is to vss.

The booster's output had the same problem (24 fF of wiring, most of it to vg2 and boost on neighbouring tracks along 40 um). The booster and its sink now sit beside M1 in the same row, joined by a Metal3 bar over the devices, and gate has 7.7 fF of wiring.

The figures above are Magic's wiring capacitance from `signoff run signoff/bollard_null_core.toml --only drc,lvs,pex`, summed over the netlist's coupling capacitors to every other net.
