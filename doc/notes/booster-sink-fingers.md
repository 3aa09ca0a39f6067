# Booster sink and the narrow-width effect

The first booster sink (w=35u, ng=4, mirrored from the 1 um reference finger) gave 25 uA instead of 35 uA at tt, and Icg gave 2.6 uA instead of 4 uA. The sg13_hv NMOS carries about 50% more current per um in a 1 um finger than in a wide one, so mirrors with unequal finger widths do not hold their ratio. Icg now uses four fingers close to the reference width (w=4.4u, ng=4), and the extra 10% makes up for its lower drain voltage. The booster sink keeps wide fingers with its width scaled to 48 um, which gives 34.4 uA at tt but 27 uA at ss_cold and 41 uA at ff_hot. Unit fingers (31 of 1 um) held the current within 33 to 36 uA at the corners, but their lower gds raised the booster gain and cut the booster margin at ff_hot and M1 = 10 uA from 71 to 58 degrees, so they were not kept.
