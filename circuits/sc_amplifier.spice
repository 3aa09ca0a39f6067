.include ota.spice
.include level_shifter.spice

.subckt amplifier_switch a b on onb avdd vss wn=1u wp=1u
xn a on b vss sg13_hv_nmos w={wn} l=0.6u ; rated minimum length, width per instance
xp a onb b avdd sg13_hv_pmos w={wp} l=0.5u ; as xn
.ends

.subckt amplifier_inverter a y avdd vss wn=1u wp=2u l=0.6u lp=0.5u
xn y a vss vss sg13_hv_nmos w={wn} l={l} ; sizes per instance
xp y a avdd avdd sg13_hv_pmos w={wp} l={lp} ; twice the nmos width by default
.ends

.subckt amplifier_nor a b y avdd vss
xna y a vss vss sg13_hv_nmos w=1u l=0.6u ; drives the switch gates in about 1 ns
xnb y b vss vss sg13_hv_nmos w=1u l=0.6u ; as xna
xpa m a avdd avdd sg13_hv_pmos w=4u l=0.5u ; series pair, twice the nmos strength
xpb y b m avdd sg13_hv_pmos w=4u l=0.5u ; as xpa
.ends

.subckt amplifier_cmfb avdd vss outp outn cmc vocm vcmb cf1 cf1b cf2 cf2b
xsp outp cmc cap_cmim w=11.5u l=11.5u ; 200 fF sense, cmc divider about 0.7
xsn outn cmc cap_cmim w=11.5u l=11.5u ; matches xsp
xrp tp bp cap_cmim w=8.1u l=8.1u ; 100 fF refresh, about a quarter of the error each
xrn tn bn cap_cmim w=8.1u l=8.1u ; matches xrp
* refresh switches at 1 um, they only move 100 fF
xs1tp tp vocm cf1 cf1b avdd vss amplifier_switch
xs1bp bp vcmb cf1 cf1b avdd vss amplifier_switch
xs1tn tn vocm cf1 cf1b avdd vss amplifier_switch
xs1bn bn vcmb cf1 cf1b avdd vss amplifier_switch
xs2tp tp outp cf2 cf2b avdd vss amplifier_switch
xs2bp bp cmc cf2 cf2b avdd vss amplifier_switch
xs2tn tn outn cf2 cf2b avdd vss amplifier_switch
xs2bn bn cmc cf2 cf2b avdd vss amplifier_switch

* wire loads
cw_tp tp vss 2f ; refresh cap plate to its two switches
cw_bp bp vss 2f ; as cw_tp
cw_tn tn vss 2f ; as cw_tp
cw_bn bn vss 2f ; as cw_tp
.ends

* the ota outputs (drvp, drvn) and the loaded outputs are separate ports so that
* a testbench can break the loop between them, and sc_amplifier ties them together
.subckt amplifier_core avdd vss capa capb drvp drvn outp outn cmc vocm vcmb
+ xon xonb ron ronb c1 c1b c2 c2b ibn ibp
xota avdd vss inp inn drvp drvn cmc ibn ibp ota
xcmfb avdd vss outp outn cmc vocm vcmb c1 c1b c2 c2b amplifier_cmfb

* feedback capacitors, top plate on the virtual ground
xcfp1 inp outn cap_cmim w=25.77u l=25.77u ; 1 pF unit, two make 2 pF
xcfp2 inp outn cap_cmim w=25.77u l=25.77u ; 1 pF unit
xcfn1 inn outp cap_cmim w=25.77u l=25.77u ; 1 pF unit
xcfn2 inn outp cap_cmim w=25.77u l=25.77u ; 1 pF unit

* reset closes the ota in unity feedback and shorts cf
xrsp inp outn ron ronb avdd vss amplifier_switch wn=2u wp=2u ; pole far above 8 MHz
xrsn inn outp ron ronb avdd vss amplifier_switch wn=2u wp=2u ; matches xrsp

* transfer
xxfp capa inp xon xonb avdd vss amplifier_switch wn=6u wp=6u ; 1 kohm, keeps beta flat
xxfn capb inn xon xonb avdd vss amplifier_switch wn=6u wp=6u ; matches xxfp

* wire loads
cw_inp inp vss 10f ; short route to the input pair
cw_inn inn vss 10f ; short route to the input pair
cw_outp outp vss 20f ; cf, cmfb and pin
cw_outn outn vss 20f ; cf, cmfb and pin
cw_cmc cmc vss 5f ; two gates and two caps
cw_capa capa vss 10f ; pin to transfer switch
cw_capb capb vss 10f ; pin to transfer switch
.ends

.subckt sc_amplifier avdd dvdd vss capa capb outp outn vocm xfr cf1 cf2 ibn ibp
xlsx avdd dvdd vss xfr x xb level_shifter
xls1 avdd dvdd vss cf1 c1 c1b level_shifter
xls2 avdd dvdd vss cf2 c2 c2b level_shifter

* break-before-make from xfr
* reset opens at once on the rising edge and transfer closes only after the
* slow pair xdl1, xdl2 has passed it, and the other way round on the falling edge
xdl1 x xdb avdd vss amplifier_inverter wn=0.5u wp=1u l=2u lp=2u ; slow on purpose, about 1.5 ns
xdl2 xdb xd avdd vss amplifier_inverter wn=0.5u wp=1u l=2u lp=2u ; as xdl1
xnt xb xdb xon avdd vss amplifier_nor
xnr x xd ron avdd vss amplifier_nor
xit xon xonb avdd vss amplifier_inverter wn=2u wp=4u ; drives the transfer pmos gates
xir ron ronb avdd vss amplifier_inverter wn=1u wp=2u ; drives the reset pmos gates

xcore avdd vss capa capb outp outn outp outn cmc vocm ibp
+ xon xonb ron ronb c1 c1b c2 c2b ibn ibp amplifier_core
.ends
