# Frame runs too slow for CI

The first whole-channel frame ran for more than 15 minutes of one core. ngspice cuts trtol to 1 whenever XSPICE devices are present, which forces short steps across the whole analog netlist, and reltol was 1e-4. With `xtrtol=7` and reltol 1e-3 (gear kept) a 4 us stretch went from 190 s to 46 s. The residual bench moved by 0.6 nA out of 23.7 nA with the change. One frame now takes about 3.5 minutes of one core at tt, including the 6 us power-up.

Three more settings were tried on the extracted offset bench at tt with no ambient (30.35 us, 274 s of one core in the CI run of commit 14bfad2), each in a copy of that run on the tree of commit 5a12662 with other runs beside it. KLU in place of SPARSE took about 440 s, and a 10 ns step limit in place of 5 ns took 308 s and read 2.013 mV against 2.011 mV. A third copy with vntol=1e-5 and abstol=1e-11 took 26864 timepoints against 26870 and read 1.197 mV against 1.191 mV, in the same 550 s, four fifths of which ngspice's own count puts in loading the devices (tree of commit aee8d61). The steps are set by the clock and switch edges, not by the limit or the tolerances, so none of these is used.
