# vdump flipped follower could not slew

The first vdump was a flipped voltage follower (an NMOS sense device from a replica of vrst, and a long NMOS shunt driven from the sense drain, compensated by 1 pF on that drain). It held vdump within 10 mV of vrst at 0 and 10 uA in the operating point, but a 10 uA step into vdump with 2 ns edges drove it to 3.95 V at tt. The shunt gate had to rise by 1.2 V, and only the 0.25 uA sense bias charged the 1 pF there, so the loop slewed at about 0.25 V/us. vdump is now a wide PMOS source follower (w=20u l=0.5u, body at its source) whose gate sits one replica drop below vrst, and the same step peaks at 1.15 V and settles at 0.97 V at tt (1.04 V at ss_cold). The follower needs no loop and no compensation, at the cost of a 0.17 V rise at 10 uA.
