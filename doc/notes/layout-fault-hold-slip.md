# Hold slip not caught by the residual row

The layout fault planned for the drawn core was the hold capacitor drawn at the wrong size. Drawn with the side of a 0.1 pF unit (8.16 um), it raised the extracted residual from 15 to 49 nA at tt and from 21 to 72 nA at ff_hot, and at 5.77 um (50 fF) to 91 nA at ff_hot, all under the 100 nA limit. The memory's own gate (2 by 8 um) adds about 80 fF to the hold node, so the node shrinks far less than the capacitor, and at this memory length the residual is no longer mostly charge injection. A side of 2.58 or 4.08 um moved the capacitor's tab onto the ground strap, which shorts hold, so those are no longer a size slip.

The 0.1 pF slip stays as a fault and is listed as a miss. A second layout slip, the diode-connect switch drawn 6.0 um wide for 0.6 um, is caught: the extracted residual reads 258 nA at tt.
