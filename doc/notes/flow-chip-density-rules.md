# Density items in the sequencer's KLayout DRC

The first routed sequencer passed the detailed router with no violation, but the kit's minimal KLayout deck (`make drc` in ORFS) reported 15 items on the block. Every one was a global density or coverage rule (M1.j/k to M5.j/k, TM1.c/d, TM2.c/d, AFil.g, GFil.g and the MnFil coverage rules), which are stated for a whole chip and its 800 um windows. A block of about 80 um by 80 um cannot meet them alone, and ORFS's own metal fill (USE_FILL = 1) still left 13 of them. They are met by the chip's fill. The flow figures therefore count the router's violations, antenna nets and every other rule of the deck as route violations, and print the density items apart without judging them.
