bollard-null frames under a rippling ambient, two frames a ripple period
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/sequencer.spice
.include $ROOT/benches/channel_supplies.spice
.include $ROOT/benches/channel_bench.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* light: 10% ripple on iamb at half the frame rate, at phase rphase (deg) on the
* first edge of frame 1, so frames 1 and 2 are antiphase and frame 3 repeats frame 1
.param iamb=2u rphase=0
.param fripple={1/(2*tframe)}
.param phase0={rphase - 360*fripple*(tframe0 + tframe)}
iambient pdsup pd sin({iamb} {0.1*iamb} {fripple} 0 0 {phase0})

* optical path
rtest test 0 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k


.control
set num_threads=1
save v(outp) v(outn) v(valid) v(clk)
tran 5n 54.35u uic
let vdiff = v(outp) - v(outn)
wrdata frames.txt vdiff v(valid) v(clk)
.endc
.end
