# Frame runs too slow for CI

The first whole-channel frame ran for more than 15 minutes of one core. ngspice cuts trtol to 1 whenever XSPICE devices are present, which forces short steps across the whole analog netlist, and reltol was 1e-4. With `xtrtol=7` and reltol 1e-3 (gear kept) a 4 us stretch went from 190 s to 46 s. The residual bench moved by 0.6 nA out of 23.7 nA with the change. One frame now takes about 3.5 minutes of one core at tt, including the 6 us power-up.
