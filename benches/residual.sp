residual ambient current into the integration caps at 5 uA ambient

* supplies and the bias block from a 1 uA reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
iiref avdd iref 1u
xbias avdd 0 iref ibn1 ibp1 ibn2 ibp2 ibnamp ibpamp ibpinj vrst vdump vpre vocm vpdr bias_distribution

* bias lines of the amplifier and injector end at their diode levels
vibnamp ibnamp 0 0.8
vibpamp ibpamp 0 {vdd-0.8}
vibpinj ibpinj 0 {vdd-0.8}

* photodiode, ambient only
vcathode cathode 0 {vdd}
iph cathode pd 5u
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
+ @n.xcomp.xmem.nsg13_hv_nmos[ids]
tran 0.5n 5u
let icaps = @r.xint.xca1.r1[i] + @r.xint.xca2.r1[i] + @r.xint.xca3.r1[i] + @r.xint.xca4.r1[i]
+ + @r.xint.xcb1.r1[i] + @r.xint.xcb2.r1[i] + @r.xint.xcb3.r1[i] + @r.xint.xcb4.r1[i]
let imem = @n.xcomp.xmem.nsg13_hv_nmos[ids]
meas tran qcaps integ icaps from=3u to=5u
meas tran hold_sampled find v(xcomp.hold) at=2.4u
meas tran hold_end find v(xcomp.hold) at=5u
meas tran imem_end find imem at=5u
meas tran vpd_end find v(pd) at=5u
meas tran sense_cmp find v(sense) at=2.4u
let residual = 1e9*abs(qcaps)/2u
let droop = 1e3*(hold_end - hold_sampled)
echo "hold droop from sampling to the end of the window $&droop mV"
echo "residual_na = $&residual"
.endc
.end
