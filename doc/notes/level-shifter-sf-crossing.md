# Level shifter at the sf crossing

The first cut used pull-downs of l = 0.45 um, below the rated length of the hv NMOS at 3.3 V, so they were redrawn at l = 0.6 um with w = 6 um in two fingers. The level shifter was then run once outside CI with a 10 MHz input at tt, sf -20 C (3.6 V, 1.08 V), ss -20 C (3.0 V, 1.08 V), fs -20 C (3.6 V, 1.08 V), ff 85 C (3.6 V, 1.32 V) and ss 85 C (3.0 V, 1.08 V), each with 20 fF on both outputs. It switched at every one of them, with 0.45 to 0.75 ns of delay on a rising output and 1.5 to 2.4 ns on a falling one (the most at ss, 85 C). At sf, -20 C, 3.6 V and 1.08 V, an operating point with 1.8 V on both drains gives 133 uA in a pull-down and 44 uA in a latch PMOS, a ratio of 3.0. These are schematic figures from ngspice runs of the level shifter alone; the decks were not kept as benches.
