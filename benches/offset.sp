bollard-null zero-signal output, no beacon, in steady state at ambient iamb
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/sequencer.spice
.include $ROOT/benches/channel_supplies.spice
.include $ROOT/benches/channel_bench.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* light: no beacon; the second frame is read, because the first carries the start-up
iambient pdsup pd {iamb}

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
