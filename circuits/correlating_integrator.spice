.include level_shifter.spice

.subckt integrator_inv avdd vss in out
xp out in avdd avdd sg13_hv_pmos w=1u l=0.5u $ rated length
xn out in vss vss sg13_hv_nmos w=0.5u l=0.6u $ rated length
.ends

.subckt integrator_nor avdd vss a b out
xpa mid a avdd avdd sg13_hv_pmos w=2u l=0.5u $ twice, for the series pair
xpb out b mid avdd sg13_hv_pmos w=2u l=0.5u $ twice, for the series pair
xna out a vss vss sg13_hv_nmos w=0.5u l=0.6u $ rated length
xnb out b vss vss sg13_hv_nmos w=0.5u l=0.6u $ rated length
.ends

* a shifter's rising outputs lead its falling ones, so each gate closes on out
* and opens on outb, which leaves about 0.7 ns between phases on d
.subckt integrator_tg avdd dvdd vss ctl a b
xshift avdd dvdd vss ctl out outb level_shifter
xinv avdd vss out outn integrator_inv
xnor avdd vss outb outn en integrator_nor
xinvb avdd vss en enb integrator_inv
xtn a en b vss sg13_hv_nmos w=0.3u l=0.6u $ minimum, d stays small
xtp a enb b avdd sg13_hv_pmos w=0.3u l=0.5u $ minimum, d stays small
.ends

.subckt correlating_integrator avdd dvdd vss pd boost sense capa capb vrst vdump pha phb dmp rst pre ibn ibp
* bias references
xnref ibn ibn vss vss sg13_hv_nmos w=1u l=1u $ unit finger of every nmos mirror
xpref ibp ibp avdd avdd sg13_hv_pmos w=2u l=1u $ unit finger of every pmos mirror

* cascode gate of the sinks
xpcn vcn ibp avdd avdd sg13_hv_pmos w=2u l=1u $ 1 uA, one unit
xncn vcn vcn vss vss sg13_hv_nmos w=0.3u l=6u $ starved diode, vgs plus 0.35 V

* gate of m2, a booster replica on top of a starved diode
xnm2 vg2 ibn vss vss sg13_hv_nmos w=1u l=1u $ 1 uA, one unit
xprep vrep vrep avdd avdd sg13_hv_pmos w=0.57u l=1u $ booster density, tracks pd
xpm2b vg2 vg2 vrep vrep sg13_hv_pmos w=0.3u l=2u $ keeps m1 0.3 V out of triode

* booster, gate on the boost pin so that a testbench can break the loop there
xboost gate boost avdd avdd sg13_hv_pmos w=39u l=1u ng=6 $ 1.75 uA/um, same as vpdr
* the wide fingers do not track the 1 um reference over corners (about -20%
* at ss_cold and +20% at ff_hot),
* but unit fingers lower the sink's gds and cost the loop 10 degrees. Its gate
* stays on the unfiltered line: a gate held at ac ground by a filter cap takes
* the booster loop from 63 to 21 degrees at tt
xbsink gate ibn vss vss sg13_hv_nmos w=96u l=1u ng=6 $ 69 uA at tt, for 60 degrees drawn at -20 C and 3.6 V

* common gate and cascode
xm1 drain1 gate pd pd sg13_hv_pmos w=8u l=0.5u ng=2 $ 50 uS at 4 uA, small gate
xm2 sense vg2 drain1 pd sg13_hv_pmos w=4u l=0.5u ng=2 $ shared drain keeps d small

* icg gate line
* the filter cap sits on the sink's gate, so that an edge coupled onto the
* line moves it by cc/c and not through the resistor
xcgfeed cgref ibp avdd avdd sg13_hv_pmos w=8u l=1u ng=4 $ four units, 4 uA, charges the 4 pF in the power-up hold
xcgref cgref cgref vss vss sg13_hv_nmos w=4.4u l=6u ng=4 $ the sink's own geometry, 1:1
xrcg cgref cggate vss rhigh w=0.5u l=20u b=26 $ 1.6 meg, 25 khz with the 4 pF
xccg1 cggate vss cap_cmim w=25.82u l=25.82u
xccg2 cggate vss cap_cmim w=25.82u l=25.82u
xccg3 cggate vss cap_cmim w=25.82u l=25.82u
xccg4 cggate vss cap_cmim w=25.82u l=25.82u

* bypass on pre and its dummy on the opposite phase; cggate needs a shield
xshpre avdd dvdd vss pre prehv prehvb level_shifter
xcgbypass cgref prehv cggate vss sg13_hv_nmos w=0.6u l=0.6u $ settles the 4 pF within the hold
xcgdummy cggate prehvb cggate vss sg13_hv_nmos w=0.3u l=0.6u $ half of the bypass

* icg
xcgsink tail cggate vss vss sg13_hv_nmos w=4.4u l=6u ng=4 $ long, low gm/I for its own noise
xcgcasc sense vcn tail vss sg13_hv_nmos w=1u l=0.6u $ small drain on d

* switches on d
xtga avdd dvdd vss pha sense capa integrator_tg
xtgb avdd dvdd vss phb sense capb integrator_tg
xtgd avdd dvdd vss dmp sense vdump integrator_tg

* reset
xshrst avdd dvdd vss rst rsthv rsthvb level_shifter
xrsta capa rsthv vrst vss sg13_hv_nmos w=1u l=0.6u $ settles 4 pF well inside reset
xrstb capb rsthv vrst vss sg13_hv_nmos w=1u l=0.6u $ settles 4 pF well inside reset

* integration caps, 1 pF units for the common-centroid array
xca1 capa vss cap_cmim w=25.82u l=25.82u
xca2 capa vss cap_cmim w=25.82u l=25.82u
xca3 capa vss cap_cmim w=25.82u l=25.82u
xca4 capa vss cap_cmim w=25.82u l=25.82u
xcb1 capb vss cap_cmim w=25.82u l=25.82u
xcb2 capb vss cap_cmim w=25.82u l=25.82u
xcb3 capb vss cap_cmim w=25.82u l=25.82u
xcb4 capb vss cap_cmim w=25.82u l=25.82u
.ends
