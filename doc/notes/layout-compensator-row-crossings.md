# Compensator layout: metal2 drops that met between the rows

In the first drawing of ambient_compensator the LVS match failed with vcp and vcm joined into one net. Every terminal of the cell reaches its metal3 track in the channel through a metal2 line, upwards from the nmos row and downwards from the pmos row. Where an nmos terminal and a pmos terminal lie in one column (xncp and xpcm here), the two lines overlap as soon as the nmos net's track lies above the pmos net's track. Reordering the tracks alone could not help, because xncm1 and xpcp needed the opposite order in the next column.

The bias nmos were reordered to xncm2, xncm1, xnref, xncp, so that vcm and vcp each sit under the pmos of the same net, and the tracks of cmphvb, xshcmp.x and pd were moved. The layout script now stops with the names of both nets when two metal2 lines of different nets come closer than the metal2 spacing, so a size change that brings two columns together fails at `make gds` and not in LVS. Lines of one net closer than that are joined into one shape, and they share one via2, which also removed the M2.b, V2.a and V2.b errors of the first DRC run.
