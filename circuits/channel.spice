.subckt bollard_null_analog avdd dvdd vss pd iref rst cmp pre dmp pha phb xfr cf1 cf2
+ leg0 leg1 leg2 leg3 amb outp outn

xbias avdd vss iref ibn_cmp ibp_cmp ibn_int ibp_int ibn_amp ibp_amp ibp_inj
+ vrst vdump vpre vocm vpdr bias_distribution

xcompensator avdd dvdd vss pd sense cmp pre vpre ibn_cmp ibp_cmp ambient_compensator

xintegrator avdd dvdd vss pd pd sense capa capb vrst vdump pha phb dmp rst pre
+ ibn_int ibp_int correlating_integrator

xamplifier avdd dvdd vss capa capb outp outn vocm xfr cf1 cf2 ibn_amp ibp_amp sc_amplifier

xinjector avdd dvdd vss pd vpdr leg0 leg1 leg2 leg3 amb ibp_inj test_injector

* wire estimates between blocks
cw_pd pd vss 30f
cw_sense sense vss 1f $ join between the abutting drawn cells

* pd's n-well under m1 and m2, which the extraction leaves out: 60.8 um2 and
* 32 um drawn, at an assumed 0.1 ff/um2 and 0.5 ff/um
cw_pdwell pd vss 22f
cw_capa capa vss 15f
cw_capb capb vss 15f
cw_vpdr vpdr vss 20f
cw_vrst vrst vss 20f
cw_vdump vdump vss 20f
cw_vocm vocm vss 20f

* bias lines from the bias block to each block, about the length of the
* reference lines above
cw_ibn_cmp ibn_cmp vss 20f
cw_ibp_cmp ibp_cmp vss 20f
cw_ibn_int ibn_int vss 20f
cw_ibp_int ibp_int vss 20f
cw_ibn_amp ibn_amp vss 20f
cw_ibp_amp ibp_amp vss 20f
cw_ibp_inj ibp_inj vss 20f
.ends
