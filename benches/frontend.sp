front end over two beacon periods at 2 uA ambient and 250 nA beacon

* supplies and the bias block from a 1 uA reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
iiref avdd iref 1u
xbias avdd 0 iref ibn1 ibp1 ibn2 ibp2 ibnamp ibpamp ibpinj vrst vdump vpre vocm vpdr bias_distribution

* bias lines of the amplifier and injector end at their diode levels
vibnamp ibnamp 0 0.8
vibpamp ibpamp 0 {vdd-0.8}
vibpinj ibpinj 0 {vdd-0.8}

* photodiode, beacon on in the first half of each period
vcathode cathode 0 {vdd}
iph cathode pd 2u
ibeacon cathode pd pwl(0 0 3000n 0 3002n 250n 3500n 250n 3502n 0 4000n 0 4002n 250n 4500n 250n 4502n 0)
cpd pd 0 1p

* frame controls: reset, compensate, hold, settle, two beacon periods
vpre presrc 0 pwl(0 {vddl} 50n {vddl} 52n 0)
rpre presrc pre 1k
* rst is also held through cycle 0 so that the caps have a dc point
vrst rstsrc 0 pwl(0 {vddl} 1000n {vddl} 1002n 0)
rrst rstsrc rst 1k
vdmp dmpsrc 0 pwl(0 {vddl} 1000n {vddl} 1002n 0 2500n 0 2502n {vddl} 3000n {vddl} 3002n 0)
rdmp dmpsrc dmp 1k
vcmp cmpsrc 0 pwl(0 0 1062.5n 0 1064.5n {vddl} 2437.5n {vddl} 2439.5n 0)
rcmp cmpsrc cmp 1k
vpha phasrc 0 pwl(0 0 3000n 0 3002n {vddl} 3500n {vddl} 3502n 0 4000n 0 4002n {vddl} 4500n {vddl} 4502n 0)
rpha phasrc pha 1k
vphb phbsrc 0 pwl(0 0 3500n 0 3502n {vddl} 4000n {vddl} 4002n 0 4500n 0 4502n {vddl} 5000n {vddl} 5002n 0)
rphb phbsrc phb 1k

xcomp avdd dvdd 0 pd sense cmp pre vpre ibn1 ibp1 ambient_compensator
xint avdd dvdd 0 pd pd sense capa capb vrst vdump pha phb dmp rst pre ibn2 ibp2 correlating_integrator

.control
set num_threads=1
save v(pd) v(sense) v(capa) v(capb) v(xcomp.hold)
+ @r.xint.xca1.r1[i] @r.xint.xca2.r1[i] @r.xint.xca3.r1[i] @r.xint.xca4.r1[i]
+ @r.xint.xcb1.r1[i] @r.xint.xcb2.r1[i] @r.xint.xcb3.r1[i] @r.xint.xcb4.r1[i]
+ @n.xcomp.xmem.nsg13_hv_nmos[ids] @n.xint.xm1.nsg13_hv_pmos[ids] i(vavdd)
tran 0.5n 5.05u
let ia = @r.xint.xca1.r1[i] + @r.xint.xca2.r1[i] + @r.xint.xca3.r1[i] + @r.xint.xca4.r1[i]
let ib = @r.xint.xcb1.r1[i] + @r.xint.xcb2.r1[i] + @r.xint.xcb3.r1[i] + @r.xint.xcb4.r1[i]
let imem = @n.xcomp.xmem.nsg13_hv_nmos[ids]
let im1 = @n.xint.xm1.nsg13_hv_pmos[ids]
let vdiff = v(capa) - v(capb)
meas tran qa integ ia from=3u to=5.05u
meas tran qb integ ib from=3u to=5.05u
meas tran vdiff_end find vdiff at=5.04u
meas tran vpd_min min v(pd) from=3u to=5u
meas tran vpd_max max v(pd) from=3u to=5u
meas tran sense_min min v(sense) from=3u to=5u
meas tran sense_max max v(sense) from=3u to=5u
meas tran hold_end find v(xcomp.hold) at=5u
meas tran imem_end find imem at=5u
meas tran im1_a find im1 at=4.4u
meas tran im1_b find im1 at=4.9u
meas tran iavdd avg i(vavdd) from=3u to=5u
let vdiff_mv = 1e3*vdiff_end
let charge_ratio = (qa - qb)/(2*250n*500n)
let vpd_v = (vpd_min + vpd_max)/2
let pd_swing_mv = 1e3*(vpd_max - vpd_min)
let sense_swing_mv = 1e3*(sense_max - sense_min)
let imem_ua = 1e6*imem_end
let supply_ua = -1e6*iavdd
echo "frontend_vdiff_mv = $&vdiff_mv"
echo "frontend_charge_ratio = $&charge_ratio"
echo "frontend_pd_v = $&vpd_v"
echo "frontend_pd_swing_mv = $&pd_swing_mv"
echo "frontend_memory_ua = $&imem_ua"
echo "frontend_sense_swing_mv = $&sense_swing_mv"
echo "m1 in phase a $&im1_a A, in phase b $&im1_b A, hold $&hold_end V"
echo "avdd current over the window $&supply_ua uA"
.endc
.end
