.subckt ota avdd vss inp inn outp outn cmc ibn ibp

* bias
xbn ibn ibn vss vss sg13_hv_nmos w=2u l=2u ; long for mirror accuracy
xbm tref ibn vss vss sg13_hv_nmos w=2u l=2u ; 1:1 copy of ibn
xbt tref tref avdd avdd sg13_hv_pmos w=1.5u l=1u ; tail unit, about 0.25 V overdrive
* the ibp diode is also the common-mode bias that the cmfb refresh caps sample,
* so it is kept apart from the tail reference to keep refresh kicks off the tail
xbc ibp ibp avdd avdd sg13_hv_pmos w=1u l=1u ; unit of the output sources

* first stage
xtail tail tref avdd avdd sg13_hv_pmos w=15u l=1u ng=2 ; 10 units, 10 uA
xinp n1p inp tail tail sg13_hv_pmos w=18u l=1u ng=2 ; gm/id about 12 at 5 uA
xinn n1n inn tail tail sg13_hv_pmos w=18u l=1u ng=2 ; matches xinp
xldp n1p cm1 vss vss sg13_hv_nmos w=12.5u l=2u ; quarter of the driver, long for gain
xldn n1n cm1 vss vss sg13_hv_nmos w=12.5u l=2u ; matches xldp

* tail spill
* off in normal operation, by 0.6 V of gate drive at ss_cold. When both
* inputs rise toward avdd in reset they take the tail current into the first
* stage, so the drivers still pull the outputs down and the pair never cuts off
xspp n1p tref tail tail sg13_hv_pmos w=10u l=1u ; most of the tail with 0.1 V left across xtail
xspn n1n tref tail tail sg13_hv_pmos w=10u l=1u ; matches xspp

* first-stage common mode
* the output cmfb acts on the second stage only, so the first stage sets its
* own common mode with a resistive sense on the load gates
xrcp n1p cm1 vss rhigh w=0.5u l=676u ; 2 Mohm, costs under 3 dB of gain
xrcn n1n cm1 vss rhigh w=0.5u l=676u ; matches xrcp
xbcp n1p cm1 cap_cmim w=7u l=7u ; 75 fF bypass keeps the sense loop stable
xbcn n1n cm1 cap_cmim w=7u l=7u ; matches xbcp

* second stage
xdrp outp n1p vss vss sg13_hv_nmos w=50u l=2u ng=4 ; 20 uA, gm about 240 uS
xdrn outn n1n vss vss sg13_hv_nmos w=50u l=2u ng=4 ; matches xdrp
xsrp outp cmc avdd avdd sg13_hv_pmos w=24u l=1u ng=4 ; 24 units of xbc, carries the driver and sink
xsrn outn cmc avdd avdd sg13_hv_pmos w=24u l=1u ng=4 ; matches xsrp

* output sinks
xskp outp ibn vss vss sg13_hv_nmos w=2u l=2u ; 1 uA, one copy of xbn
xskn outn ibn vss vss sg13_hv_nmos w=2u l=2u ; matches xskp

* wire loads
cw_tail tail vss 5f ; tail, spill pair and input sources
cw_n1p n1p vss 5f ; pair drain to the driver gate, sense and nulling resistor
cw_n1n n1n vss 5f ; matches cw_n1p
cw_cm1 cm1 vss 3f ; load gates and sense resistors
cw_tref tref vss 3f ; tail and spill gates
cw_ibn ibn vss 3f ; output sink gates
cw_zp zp vss 2f ; nulling resistor to cc
cw_zn zn vss 2f ; matches cw_zp

* miller compensation
xrzp n1p zp vss rppd w=0.5u l=15.6u ; 8 kohm, twice 1/gm of the driver
xrzn n1n zn vss rppd w=0.5u l=15.6u ; matches xrzp
xccp zp outp cap_cmim w=27u l=27u ; 1.1 pF, 8 MHz unity gain in reset
xccn zn outn cap_cmim w=27u l=27u ; matches xccp
.ends
