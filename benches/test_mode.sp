bollard-null test-mode gain, code 0 and 8 against beacon 0 and 250 nA at 2 uA ambient
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/sequencer.spice
.include $ROOT/benches/channel_supplies.spice
.include $ROOT/benches/channel_bench.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* light: frames 0 and 1 optical at 0 and 250 nA; light off from frame 2
iambient pdsup pd pwl(0 2u {tframe0+2*tframe} 2u {tframe0+2*tframe+10n} 0)
ibeacon1 pdsup pd pulse(0 250n {tframe0+1*tframe+48*tclk} 2n 2n 498n 1u 8)

* test from frame 2, code 0 in frame 2 and 8 in frame 3, set half a cycle ahead
vtest test_source 0 pwl(0 0 {tframe0+2*tframe-tclk/2} 0 {tframe0+2*tframe-tclk/2+2n} {vddl})
rtest test_source test 1k
vcode3 code3_source 0 pwl(0 0 {tframe0+3*tframe-tclk/2} 0 {tframe0+3*tframe-tclk/2+2n} {vddl})
rcode3 code3_source code3 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k


.control
set num_threads=1
save v(outp) v(outn) v(valid) v(clk)
tran 5n 54.35u uic
let vdiff = v(outp) - v(outn)
wrdata frames.txt vdiff v(valid) v(clk)
.endc
.end
