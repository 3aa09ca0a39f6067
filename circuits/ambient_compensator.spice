.include level_shifter.spice

.subckt ambient_compensator avdd dvdd vss pd sense cmp pre vpre ibn ibp
* bias references
xnref ibn ibn vss vss sg13_hv_nmos w=1u l=1u $ unit finger of the nmos mirror
xpref ibp ibp avdd avdd sg13_hv_pmos w=2u l=3u $ unit finger of the pmos mirrors, long for low gm

* cascode gates
xncp vcp ibn vss vss sg13_hv_nmos w=1u l=1u $ 1 uA, one unit
xpcp vcp vcp avdd avdd sg13_hv_pmos w=0.3u l=4u $ starved, leaves ib1 0.55 V
xpcm vcm ibp avdd avdd sg13_hv_pmos w=2u l=3u $ 1 uA, one unit
xncm1 vcm vcm mid vss sg13_hv_nmos w=1u l=1u $ two diodes, about 1.6 V
xncm2 mid mid vss vss sg13_hv_nmos w=1u l=1u $ two diodes, about 1.6 V

* ib1 gate line filter, as the sink's in the integrator
xrfil ibp ibpf vss rhigh w=0.5u l=20u b=26 $ 1.6 meg, 100 khz with xcfil
xcfil ibpf avdd cap_cmim w=25.82u l=25.82u $ 1 pf, small enough to settle in the power-up hold
xbypass ibp prehvb ibpf avdd sg13_hv_pmos w=0.6u l=0.5u $ twice the minimum, so that the dummy can be half
xbypassdummy ibpf prehv ibpf avdd sg13_hv_pmos w=0.3u l=0.5u $ half of the bypass; ibpf needs a shield

* ib1 into pd
xib1 ib1 ibpf avdd avdd sg13_hv_pmos w=10u l=3u ng=5 $ five units, 5 uA, half the gm of l = 1 um
xib1c pd vcp ib1 avdd sg13_hv_pmos w=4u l=0.5u $ low vdsat under pd

* memory
xmem md hold vss vss sg13_hv_nmos w=2u l=8u $ low gm per uA, less noise and residual
xmemc pd vcm md vss sg13_hv_nmos w=4u l=1u $ holds md near 0.75 V
xhold hold vss cap_cmim w=25.82u l=25.82u $ 1 pF

* diode-connect switch and its dummy
* the dummy is driven from the switch gate itself, so that it closes only
* after the switch has opened, and not from outb, which leads
xshcmp avdd dvdd vss cmp cmphv cmphvb level_shifter
xdinvp dummyg cmphv avdd avdd sg13_hv_pmos w=0.5u l=0.5u $ weak, late rise
xdinvn dummyg cmphv vss vss sg13_hv_nmos w=1u l=0.6u $ rated length
xsw sense cmphv hold vss sg13_hv_nmos w=0.6u l=0.6u $ small channel charge
xdummy hold dummyg hold vss sg13_hv_nmos w=0.3u l=0.6u $ half of the switch

* precharge
xshpre avdd dvdd vss pre prehv prehvb level_shifter
xpre hold prehv vpre vss sg13_hv_nmos w=0.3u l=1u $ long, low leakage at ff_hot
.ends
