.include level_shifter.spice

.subckt test_injector avdd dvdd vss pd vpdr leg0 leg1 leg2 leg3 amb ibp
* reference, 32 units and its cascode
* the resistor drops the cascode gate below the unit gate, so every unit runs
* near 0.35 V of source-drain voltage and the leg keeps saturated under pd
xref yref gate avdd avdd sg13_hv_pmos w=32u l=20u ng=32  $ 32 units of w=1u l=20u
xrefc gate ibp yref avdd sg13_hv_pmos w=16u l=1u ng=4  $ 0.5u of cascode a unit
xrcas gate ibp vss rhigh w=0.5u l=100u  $ about 320 kohm, 0.32 v at 1 ua
cw_gate gate vss 20f  $ gate line along 111 units

* legs, units of 31.25 nA
xunit0 y0 gate avdd avdd sg13_hv_pmos w=1u l=20u  $ one unit
xcasc0 x0 ibp y0 avdd sg13_hv_pmos w=0.5u l=1u  $ same density as xrefc
xunit1 y1 gate avdd avdd sg13_hv_pmos w=2u l=20u ng=2  $ two units
xcasc1 x1 ibp y1 avdd sg13_hv_pmos w=1u l=1u  $ same density as xrefc
xunit2 y2 gate avdd avdd sg13_hv_pmos w=4u l=20u ng=4  $ four units
xcasc2 x2 ibp y2 avdd sg13_hv_pmos w=2u l=1u  $ same density as xrefc
xunit3 y3 gate avdd avdd sg13_hv_pmos w=8u l=20u ng=8  $ eight units
xcasc3 x3 ibp y3 avdd sg13_hv_pmos w=4u l=1u  $ same density as xrefc
xunitamb yamb gate avdd avdd sg13_hv_pmos w=64u l=20u ng=64  $ 64 units, 2 ua
xcascamb xamb ibp yamb avdd sg13_hv_pmos w=32u l=1u ng=8  $ same density as xrefc

* steering pairs, to pd when the line is high
xon0 pd on0b x0 avdd sg13_hv_pmos w=0.5u l=0.5u  $ minimum, least channel charge
xoff0 vpdr on0 x0 avdd sg13_hv_pmos w=0.5u l=0.5u  $ matches xon0
xon1 pd on1b x1 avdd sg13_hv_pmos w=0.5u l=0.5u  $ minimum, least channel charge
xoff1 vpdr on1 x1 avdd sg13_hv_pmos w=0.5u l=0.5u  $ matches xon1
xon2 pd on2b x2 avdd sg13_hv_pmos w=0.5u l=0.5u  $ minimum, least channel charge
xoff2 vpdr on2 x2 avdd sg13_hv_pmos w=0.5u l=0.5u  $ matches xon2
xon3 pd on3b x3 avdd sg13_hv_pmos w=0.5u l=0.5u  $ minimum, least channel charge
xoff3 vpdr on3 x3 avdd sg13_hv_pmos w=0.5u l=0.5u  $ matches xon3
xonamb pd onambb xamb avdd sg13_hv_pmos w=1u l=0.5u  $ 2 ua with under 20 mv of drop
xoffamb vpdr onamb xamb avdd sg13_hv_pmos w=1u l=0.5u  $ matches xonamb

cw_x0 x0 vss 1f  $ short stub between cascode and pair
cw_x1 x1 vss 1f  $ short stub between cascode and pair
cw_x2 x2 vss 1f  $ short stub between cascode and pair
cw_x3 x3 vss 1f  $ short stub between cascode and pair
cw_xamb xamb vss 1f  $ short stub between cascode and pair
cw_pd pd vss 9f  $ local run of pd across the nine pairs

* antiphase replicas of the code legs' steering pairs, with no current
* a pair's gate charge on pd lands in cap a as its leg turns on and in cap b as it
* turns off, so it adds in a less b. each replica puts the same charge on pd at the
* same edges with the phases swapped. the 2 ua leg switches only at frame edges.
xonr0 pd on0 xr0 avdd sg13_hv_pmos w=0.5u l=0.5u  $ matches xon0
xoffr0 vpdr on0b xr0 avdd sg13_hv_pmos w=0.5u l=0.5u  $ matches xoff0
xcascr0 xr0 avdd avdd avdd sg13_hv_pmos w=0.5u l=1u  $ off copy of xcasc0, its junction on xr0
cw_xr0 xr0 vss 1f  $ as cw_x0
xonr1 pd on1 xr1 avdd sg13_hv_pmos w=0.5u l=0.5u  $ matches xon1
xoffr1 vpdr on1b xr1 avdd sg13_hv_pmos w=0.5u l=0.5u  $ matches xoff1
xcascr1 xr1 avdd avdd avdd sg13_hv_pmos w=1u l=1u  $ off copy of xcasc1, its junction on xr1
cw_xr1 xr1 vss 1f  $ as cw_x1
xonr2 pd on2 xr2 avdd sg13_hv_pmos w=0.5u l=0.5u  $ matches xon2
xoffr2 vpdr on2b xr2 avdd sg13_hv_pmos w=0.5u l=0.5u  $ matches xoff2
xcascr2 xr2 avdd avdd avdd sg13_hv_pmos w=2u l=1u  $ off copy of xcasc2, its junction on xr2
cw_xr2 xr2 vss 1f  $ as cw_x2
xonr3 pd on3 xr3 avdd sg13_hv_pmos w=0.5u l=0.5u  $ matches xon3
xoffr3 vpdr on3b xr3 avdd sg13_hv_pmos w=0.5u l=0.5u  $ matches xoff3
xcascr3 xr3 avdd avdd avdd sg13_hv_pmos w=4u l=1u  $ off copy of xcasc3, its junction on xr3
cw_xr3 xr3 vss 1f  $ as cw_x3

* level shifters
xshift0 avdd dvdd vss leg0 on0 on0b level_shifter
xshift1 avdd dvdd vss leg1 on1 on1b level_shifter
xshift2 avdd dvdd vss leg2 on2 on2b level_shifter
xshift3 avdd dvdd vss leg3 on3 on3b level_shifter
xshiftamb avdd dvdd vss amb onamb onambb level_shifter
.ends
