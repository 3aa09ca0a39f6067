# injector charge measured 5.8 percent low

The first injector bench integrated the pd current over the leg's own on and off intervals and took the difference, which gave 117.7 fC against 125 fC at code 8 (tt). The level shifter rises in about 0.7 ns and falls in about 1.6 ns, so the on interval was 498.8 ns and the off interval 501.2 ns, and the 2 uA of the amb leg, which flows in both, left 4.9 fC of false difference. In the channel that ambient current is removed by the compensator before the integrator, so the bench now subtracts the amb-only current from the operating point and uses two equal 500 ns windows that start at the leg's steering edge. It then reads 124.5 fC at tt, and the remaining -0.4 percent is the shortened pulse itself.
