# Booster margin on the extracted integrator

The first extraction of the integrator gave pm_booster 35 degrees at 10 uA and 15 degrees at 4 uA at tt, against 68 degrees on the schematic. Removing coupling capacitors from the extracted netlist one net at a time showed that the mirror line ibn alone took the margin down, and within it the 2.5 fF to vdump. The booster bench holds d on vdump, so the loop current moved vdump, and that coupling fed it into the booster sink's gate. In reset the dump switch makes the same path in the channel.

The port drops of ibn and vdump stood side by side at the band's edge. ibp now stands between them, which gave 57.5 degrees. The ibn line still carries about 39 fF, which costs about 7 degrees on its own. The booster was widened from 20 to 26 um and its sink from 48 to 64 um (46 uA at tt), which gave 68 degrees on the schematic with the extracted loads added as estimates, and 65 to 67 degrees on the extracted cell at all three corners.
