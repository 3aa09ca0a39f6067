bollard-null start-up from a supply ramp, three frames at 2 uA ambient and 250 nA beacon
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/sequencer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

.include $ROOT/benches/channel_supplies.spice
.include $ROOT/benches/channel_bench.spice

* light
iambient pdsup pd 2u
ibeacon0 pdsup pd pulse(0 250n {tframe0+0*tframe+48*tclk} 2n 2n 498n 1u 8)
ibeacon1 pdsup pd pulse(0 250n {tframe0+1*tframe+48*tclk} 2n 2n 498n 1u 8)
ibeacon2 pdsup pd pulse(0 250n {tframe0+2*tframe+48*tclk} 2n 2n 498n 1u 8)

* optical path
rtest test 0 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k


.control
set num_threads=1
save v(outp) v(outn) v(valid) v(clk)
tran 5n 42.35u uic
let vdiff = v(outp) - v(outn)
wrdata frames.txt vdiff v(valid) v(clk)
.endc
.end
