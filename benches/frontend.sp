front end over two beacon periods at 2 uA ambient and 250 nA beacon

* supplies and the bias block from a 1 uA reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
iiref avdd iref 1u
xbias avdd 0 iref ibn1 ibp1 ibn2 ibp2 ibnamp ibpamp ibpinj vrst vdump vpre vocm vpdr bias_distribution

.include $ROOT/benches/bias_loads.spice

* photodiode, beacon on in the first half of each period
vcathode cathode 0 {vdd}
iph cathode pd 2u
ibeacon cathode pd pwl(0 0 3000n 0 3002n 250n 3500n 250n 3502n 0 4000n 0 4002n 250n 4500n 250n 4502n 0)
cpd pd 0 1p

* cap calibration: known charges into caps a and b while they stand alone
* in the compensate window
ical_a 0 capa pwl(0 0 1100n 0 1102n 100n 1600n 100n 1602n 0)
ical_b 0 capb pwl(0 0 1800n 0 1802n 100n 2300n 100n 2302n 0)

* frame controls: reset, compensate, hold, settle, two beacon periods.
* The operating point is taken in the compensate state with pre low, as in
* the residual bench, so the filtered gate lines start settled
vpre pre 0 0
* rst is also held through cycle 0 so that the caps have a dc point
vrst rstsrc 0 pwl(0 {vddl} 1000n {vddl} 1002n 0)
rrst rstsrc rst 1k
vdmp dmpsrc 0 pwl(0 0 40n 0 42n {vddl} 1000n {vddl} 1002n 0 2500n 0 2502n {vddl} 3000n {vddl} 3002n 0)
rdmp dmpsrc dmp 1k
vcmp cmpsrc 0 pwl(0 {vddl} 20n {vddl} 22n 0 1062.5n 0 1064.5n {vddl} 2437.5n {vddl} 2439.5n 0)
rcmp cmpsrc cmp 1k
vpha phasrc 0 pwl(0 0 3000n 0 3002n {vddl} 3500n {vddl} 3502n 0 4000n 0 4002n {vddl} 4500n {vddl} 4502n 0)
rpha phasrc pha 1k
vphb phbsrc 0 pwl(0 0 3500n 0 3502n {vddl} 4000n {vddl} 4002n 0 4500n 0 4502n {vddl} 5000n {vddl} 5002n 0)
rphb phbsrc phb 1k

xcomp avdd dvdd 0 pd sense cmp pre vpre ibn1 ibp1 ambient_compensator
xint avdd dvdd 0 pd pd sense capa capb vrst vdump pha phb dmp rst pre ibn2 ibp2 correlating_integrator

.control
set num_threads=1
save v(pd) v(sense) v(capa) v(capb) v(xcomp.hold) i(vavdd)
tran 0.5n 5.05u
meas tran va_cal0 find v(capa) at=1.05u
meas tran va_cal1 find v(capa) at=1.7u
meas tran vb_cal0 find v(capb) at=1.75u
meas tran vb_cal1 find v(capb) at=2.4u
let ca = 50f/(va_cal1 - va_cal0)
let cb = 50f/(vb_cal1 - vb_cal0)
meas tran va_0 find v(capa) at=2.99u
meas tran vb_0 find v(capb) at=2.99u
meas tran va_end find v(capa) at=5.04u
meas tran vb_end find v(capb) at=5.04u
let qa = ca*(va_end - va_0)
let qb = cb*(vb_end - vb_0)
let vdiff = v(capa) - v(capb)
meas tran vdiff_end find vdiff at=5.04u
meas tran vpd_min min v(pd) from=3u to=5u
meas tran vpd_max max v(pd) from=3u to=5u
meas tran sense_min min v(sense) from=3u to=5u
meas tran sense_max max v(sense) from=3u to=5u
meas tran hold_end find v(xcomp.hold) at=5u
meas tran iavdd avg i(vavdd) from=3u to=5u
let vdiff_mv = 1e3*vdiff_end
let charge_ratio = (qa - qb)/(2*250n*500n)
let vpd_v = (vpd_min + vpd_max)/2
let pd_swing_mv = 1e3*(vpd_max - vpd_min)
let sense_swing_mv = 1e3*(sense_max - sense_min)
let supply_ua = -1e6*iavdd
echo "frontend_vdiff_mv = $&vdiff_mv"
echo "frontend_charge_ratio = $&charge_ratio"
echo "frontend_pd_v = $&vpd_v"
echo "frontend_pd_swing_mv = $&pd_swing_mv"
echo "frontend_sense_swing_mv = $&sense_swing_mv"
echo "hold $&hold_end V, avdd current over the window $&supply_ua uA"
.endc
.end
