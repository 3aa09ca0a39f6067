bollard-null test-mode gain, codes 15, 8, 4, 2, 1 and 0 against beacons of the same current at 2 uA ambient
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/sequencer.spice
.include $ROOT/benches/channel_supplies.spice
.include $ROOT/benches/channel_bench.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* the largest step of each half comes first, so the start-up and the change
* from light to injector land on the figure they disturb least
.param tset={tframe0-tclk/2}

* light: frames 0 to 5 optical at 468.75, 250, 125, 62.5, 31.25 and 0 nA; off from frame 6
iambient pdsup pd pwl(0 2u {tframe0+6*tframe} 2u {tframe0+6*tframe+10n} 0)
ibeacon0 pdsup pd pulse(0 468.75n {tframe0+48*tclk} 2n 2n 498n 1u 8)
ibeacon1 pdsup pd pulse(0 250n {tframe0+1*tframe+48*tclk} 2n 2n 498n 1u 8)
ibeacon2 pdsup pd pulse(0 125n {tframe0+2*tframe+48*tclk} 2n 2n 498n 1u 8)
ibeacon3 pdsup pd pulse(0 62.5n {tframe0+3*tframe+48*tclk} 2n 2n 498n 1u 8)
ibeacon4 pdsup pd pulse(0 31.25n {tframe0+4*tframe+48*tclk} 2n 2n 498n 1u 8)

* test from frame 6 at codes 15, 8, 4, 2, 1 and 0, each set half a cycle ahead
vtest test_source 0 pwl(0 0 {tset+6*tframe} 0 {tset+6*tframe+2n} {vddl})
rtest test_source test 1k
vcode3 code3_source 0 pwl(0 0 {tset+6*tframe} 0 {tset+6*tframe+2n} {vddl}
+ {tset+8*tframe} {vddl} {tset+8*tframe+2n} 0)
rcode3 code3_source code3 1k
vcode2 code2_source 0 pwl(0 0 {tset+6*tframe} 0 {tset+6*tframe+2n} {vddl}
+ {tset+7*tframe} {vddl} {tset+7*tframe+2n} 0
+ {tset+8*tframe} 0 {tset+8*tframe+2n} {vddl}
+ {tset+9*tframe} {vddl} {tset+9*tframe+2n} 0)
rcode2 code2_source code2 1k
vcode1 code1_source 0 pwl(0 0 {tset+6*tframe} 0 {tset+6*tframe+2n} {vddl}
+ {tset+7*tframe} {vddl} {tset+7*tframe+2n} 0
+ {tset+9*tframe} 0 {tset+9*tframe+2n} {vddl}
+ {tset+10*tframe} {vddl} {tset+10*tframe+2n} 0)
rcode1 code1_source code1 1k
vcode0 code0_source 0 pwl(0 0 {tset+6*tframe} 0 {tset+6*tframe+2n} {vddl}
+ {tset+7*tframe} {vddl} {tset+7*tframe+2n} 0
+ {tset+10*tframe} 0 {tset+10*tframe+2n} {vddl}
+ {tset+11*tframe} {vddl} {tset+11*tframe+2n} 0)
rcode0 code0_source code0 1k


.control
set num_threads=1
save v(outp) v(outn) v(valid) v(clk)
tran 5n 150.35u uic
let vdiff = v(outp) - v(outn)
wrdata frames.txt vdiff v(valid) v(clk)
.endc
.end
