.subckt bias_distribution avdd vss iref ibn_cmp ibp_cmp ibn_int ibp_int ibn_amp ibp_amp ibp_inj vrst vdump vpre vocm vpdr
* reference cascode diode
* iref is also the gate line of every nmos cascode
xrefc iref iref nref vss sg13_hv_nmos w=2u l=1u  $ short and wide, low vgs for compliance
xrefb nref nref vss vss sg13_hv_nmos w=4u l=40u  $ w/l 0.1, large area for the injector's ratio
cw_iref iref vss 10f  $ cascode gate line to eight sinks

* start-up: 1 uA alone takes several us to start the pmos side, so a sink
* pulls pgate down until vrst passes an nmos threshold
xsuload su vss avdd avdd sg13_hv_pmos w=0.3u l=20u  $ weak, always on
xsusense su vrst vss vss sg13_hv_nmos w=1u l=1u  $ pulls su low once vrst conducts
xsupull pgate su vss vss sg13_hv_nmos w=0.5u l=4u  $ starts the pmos sources
cw_nref nref vss 10f  $ mirror gate line to eight sinks

* nmos sinks out of the blocks' pmos diodes
xinjb sinj nref vss vss sg13_hv_nmos w=4u l=40u  $ exact copy of xrefb, sets the test gain
xinjc ibp_inj iref sinj vss sg13_hv_nmos w=2u l=1u  $ copy of xrefc
* the nref line settles with its gate area after the supply ramp, so the sinks
* into the compensator, the integrator and vpdr carry a sixteenth of xrefb's
* gate, widened to its current. The amplifier's and the feed's sinks stay at a
* quarter gate: the ota loop bench found no operating point at tt with them cut
xcmpb scmp nref vss vss sg13_hv_nmos w=1.05u l=10u  $ sixteenth gate of xrefb, current of the former quarter gate
xcmpc ibp_cmp iref scmp vss sg13_hv_nmos w=2u l=1u  $ copy of xrefc
xintb sint nref vss vss sg13_hv_nmos w=1.05u l=10u  $ as xcmpb
xintc ibp_int iref sint vss sg13_hv_nmos w=2u l=1u  $ copy of xrefc
xampb samp nref vss vss sg13_hv_nmos w=2u l=20u  $ quarter gate of xrefb, about 5% below it
xampc ibp_amp iref samp vss sg13_hv_nmos w=2u l=1u  $ copy of xrefc

* feed of the pmos reference
xfeedb sfeed nref vss vss sg13_hv_nmos w=2u l=20u  $ as xampb
xfeedc pcasc iref sfeed vss sg13_hv_nmos w=2u l=1u  $ copy of xrefc

* pmos reference cascode diode
xprefb pgate pgate avdd avdd sg13_hv_pmos w=8u l=4u  $ w/l 2, low vsg for ibn compliance
xprefc pcasc pcasc pgate avdd sg13_hv_pmos w=4u l=1u  $ short, small drop across the cascode
cw_pgate pgate vss 10f  $ mirror gate line to the sources
cw_pcasc pcasc vss 5f  $ cascode gate line to three sources

* pmos sources into the blocks' nmos diodes
xcmpnb tcmp pgate avdd avdd sg13_hv_pmos w=8u l=4u  $ copy of xprefb
xcmpnc ibn_cmp pcasc tcmp avdd sg13_hv_pmos w=4u l=1u  $ copy of xprefc
xintnb tint pgate avdd avdd sg13_hv_pmos w=64u l=4u ng=8  $ eight copies of xprefb, 8 uA
xintnc ibn_int pcasc tint avdd sg13_hv_pmos w=32u l=1u ng=8  $ eight copies of xprefc
xampnb tamp pgate avdd avdd sg13_hv_pmos w=8u l=4u  $ copy of xprefb
xampnc ibn_amp pcasc tamp avdd sg13_hv_pmos w=4u l=1u  $ copy of xprefc

* vpdr
* the diode stands at 3.5 uA, so it stays on when the injector dumps 2.5 uA into it
xpdrd vpdr vpdr avdd avdd sg13_hv_pmos w=2u l=1u  $ 1.75 ua/um at 3.5 ua, as the booster
xpdrb spdr nref vss vss sg13_hv_nmos w=3.68u l=10u  $ 3.5 times xcmpb
xpdrc vpdr iref spdr vss sg13_hv_nmos w=7u l=1u  $ 3.5 times xrefc

* vrst and vdump
* the sources of the reference voltages are not cascoded, to leave headroom at 3.0 V
xrstsrc vrst pgate avdd avdd sg13_hv_pmos w=32u l=4u  $ four times xprefb, 4 ua, charges xcrst in 0.4 us at power-up
xrst vrst vrst vss vss sg13_hv_nmos w=15u l=8u ng=15  $ 0.8 v at the 3.75 ua left over
xcrst vrst vss cap_cmim w=36u l=36u  $ about 2 pf, holds vrst while caps a and b reset

* vdump is a wide pmos follower, its gate one replica drop below vrst
xdmprep vgate vgate vrst vrst sg13_hv_pmos w=10u l=0.5u  $ half of xdmpf at half the current
xdmpsink vgate vpre vss vss sg13_hv_nmos w=2u l=1u  $ copy of xpre, 0.25 ua, saturated at 0.3 v
xdmpsrc vdump pgate avdd avdd sg13_hv_pmos w=4u l=4u  $ half of xprefb, 0.5 ua standing
xdmpf vss vgate vdump vdump sg13_hv_pmos w=20u l=0.5u ng=4  $ wide, 10 ua moves vdump little

* vpre
xpresrc vpre pgate avdd avdd sg13_hv_pmos w=2u l=4u  $ quarter of xprefb, 0.25 ua
xpre vpre vpre vss vss sg13_hv_nmos w=2u l=1u  $ 0.6 v at 0.25 ua

* vocm
xocmsrc vocm pgate avdd avdd sg13_hv_pmos w=16u l=4u  $ twice xprefb, 2 ua, charges xcocm in 0.75 us at power-up
xocm vocm vocm vss vss sg13_hv_nmos w=2.32u l=40u ng=4  $ near its zero-tc point, 1.5 v
xcocm vocm vss cap_cmim w=26u l=26u  $ about 1 pf against the cmfb's refresh
.ends
