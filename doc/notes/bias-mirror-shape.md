# bias outputs 4.6 percent low

In the first cut the nmos reference was w=4u l=40u and the general outputs were w=2u l=20u, which has the same w/l. Every ibn and ibp output except the injector's came out at 953.5 nA at tt. Narrow and short channel effects differ between the two shapes, so equal w/l does not give equal current at this inversion level. Every 1 uA nmos mirror device is now an exact copy of the reference (w=4u l=40u), and the 3.5 uA sink of vpdr is the same length at 3.5 times the width, which gives 1000 to 1002 nA at all three corners.
