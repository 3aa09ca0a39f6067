bollard-null frame at 2 uA ambient and 250 nA beacon
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/sequencer.spice
.include $ROOT/benches/channel_supplies.spice
.include $ROOT/benches/channel_bench.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* light: ambient and eight beacon periods from the clock edge that opens phase a
iambient pdsup pd 2u
ibeacon pdsup pd pulse(0 250n {tframe0+48*tclk} 2n 2n 498n 1u 8)

* optical path
rtest test 0 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k


.control
set num_threads=1
save v(outp) v(outn) v(valid) v(clk) i(vavdd) i(vdvdd)
tran 5n 18.35u uic
let vdiff = v(outp) - v(outn)
wrdata frames.txt vdiff v(valid) v(clk)
wrdata supply.txt i(vavdd) i(vdvdd)
.endc
.end
