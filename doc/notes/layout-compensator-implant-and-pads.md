# Compensator layout: pSD notches and small via pads

Two more rule groups failed in the first DRC run of ambient_compensator, both from the PCells' own extents.

pSD.b (12 errors) came from neighbouring pmos of unequal width. Each pmosHV PCell draws its pSD 0.18 um beyond the diffusion's ends, so two devices placed 0.6 um apart leave a gap of 0.24 um, under the 0.31 um that pSD.b asks. One pSD rectangle is now drawn over each group of pmos in the row.

M1.d (7 errors) and M3.d (1 error) were minimum areas. The via1 pads on the diffusion strips of 0.3 um wide devices (xdummy, xpre) were 0.26 by 0.32 um, under 0.09 um2, and the vpre track was a single via2 long. The pads are now 0.3 by 0.32 um, the gate contact pads 0.32 by 0.3 um, and every track is at least 0.8 um long.
