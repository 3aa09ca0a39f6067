bollard-null gain, beacon 0 and then 500 nA, at ambient iamb
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/sequencer.spice
.include $ROOT/benches/channel_supplies.spice
.include $ROOT/benches/channel_bench.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* light: ambient from the parameter iamb; frames at 0 and 500 nA
iambient pdsup pd {iamb}
ibeacon1 pdsup pd pulse(0 500n {tframe0+1*tframe+48*tclk} 2n 2n 498n 1u 8)

* optical path
rtest test 0 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k


.control
set num_threads=1
save v(outp) v(outn) v(valid) v(clk)
tran 5n 30.35u uic
let vdiff = v(outp) - v(outn)
wrdata frames.txt vdiff v(valid) v(clk)
.endc
.end
