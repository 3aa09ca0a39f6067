residual ambient current into the integration caps at 5 uA ambient

* supplies and the bias block from a 1 uA reference; the deck reads the bias
* block itself, because the core's own configuration lists only the drawn cells
.include $ROOT/circuits/bias_distribution.spice
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
iiref avdd iref 1u
xbias avdd 0 iref ibn1 ibp1 ibn2 ibp2 ibnamp ibpamp ibpinj vrst vdump vpre vocm vpdr bias_distribution

.include $ROOT/benches/bias_loads.spice

* photodiode, ambient only
vcathode cathode 0 {vdd}
iph cathode pd 5u
cpd pd 0 1p

* cap calibration: known charges into caps a and b while they stand alone
* in the compensate window
ical_a 0 capa pwl(0 0 1100n 0 1102n 100n 1600n 100n 1602n 0)
ical_b 0 capb pwl(0 0 1800n 0 1802n 100n 2300n 100n 2302n 0)

* frame controls: reset, compensate, hold, settle, eight beacon periods, dump.
* The operating point is taken in the compensate state, as the previous frame
* leaves the memory, with pre low, so the gate-line filters start settled and
* the frame is a steady-state one; power-up is the startup bench's case
vpre pre 0 0
* rst is also held through cycle 0 so that the caps have a dc point
vrst rstsrc 0 pwl(0 {vddl} 1000n {vddl} 1002n 0)
rrst rstsrc rst 1k
vdmp dmpsrc 0 pwl(0 0 40n 0 42n {vddl} 1000n {vddl} 1002n 0 2500n 0 2502n {vddl} 3000n {vddl} 3002n 0
+ 11000n 0 11002n {vddl})
rdmp dmpsrc dmp 1k
vcmp cmpsrc 0 pwl(0 {vddl} 20n {vddl} 22n 0 1062.5n 0 1064.5n {vddl} 2437.5n {vddl} 2439.5n 0)
rcmp cmpsrc cmp 1k
vpha phasrc 0 pwl(0 0 3000n 0 3002n {vddl} 3500n {vddl} 3502n 0 4000n 0 4002n {vddl} 4500n {vddl}
+ 4502n 0 5000n 0 5002n {vddl} 5500n {vddl} 5502n 0 6000n 0 6002n {vddl} 6500n {vddl} 6502n 0 7000n
+ 0 7002n {vddl} 7500n {vddl} 7502n 0 8000n 0 8002n {vddl} 8500n {vddl} 8502n 0 9000n 0 9002n {vddl}
+ 9500n {vddl} 9502n 0 10000n 0 10002n {vddl} 10500n {vddl} 10502n 0)
rpha phasrc pha 1k
vphb phbsrc 0 pwl(0 0 3500n 0 3502n {vddl} 4000n {vddl} 4002n 0 4500n 0 4502n {vddl} 5000n {vddl}
+ 5002n 0 5500n 0 5502n {vddl} 6000n {vddl} 6002n 0 6500n 0 6502n {vddl} 7000n {vddl} 7002n 0 7500n
+ 0 7502n {vddl} 8000n {vddl} 8002n 0 8500n 0 8502n {vddl} 9000n {vddl} 9002n 0 9500n 0 9502n {vddl}
+ 10000n {vddl} 10002n 0 10500n 0 10502n {vddl} 11000n {vddl} 11002n 0)
rphb phbsrc phb 1k

xcomp avdd dvdd 0 pd sense cmp pre vpre ibn1 ibp1 ambient_compensator
xint avdd dvdd 0 pd pd sense capa capb vrst vdump pha phb dmp rst pre ibn2 ibp2 correlating_integrator

.control
set num_threads=1
save v(pd) v(sense) v(capa) v(capb) v(xcomp.hold)
tran 0.5n 11.3u

* cap values from the calibration charges
meas tran va_cal0 find v(capa) at=1.05u
meas tran va_cal1 find v(capa) at=1.7u
meas tran vb_cal0 find v(capb) at=1.75u
meas tran vb_cal1 find v(capb) at=2.4u
let ca = 50f/(va_cal1 - va_cal0)
let cb = 50f/(vb_cal1 - vb_cal0)

* each cap is read while the other one takes the current
meas tran va_0 find v(capa) at=2.99u
meas tran vb_0 find v(capb) at=2.99u
meas tran va_2 find v(capa) at=4.75u
meas tran vb_2 find v(capb) at=5.25u
meas tran va_6 find v(capa) at=8.75u
meas tran vb_6 find v(capb) at=9.25u
meas tran va_8 find v(capa) at=10.75u
meas tran vb_8 find v(capb) at=11.25u
let first_na = 1e9*abs(ca*(va_2 - va_0) + cb*(vb_2 - vb_0))/2u
let last_na = 1e9*abs(ca*(va_8 - va_6) + cb*(vb_8 - vb_6))/2u
let window_na = 1e9*abs(ca*(va_8 - va_0) + cb*(vb_8 - vb_0))/8u
let residual = max(first_na, last_na)

* a less b is the zero-signal output's charge, which the sum above cannot see
let qa_fc = 1e15*ca*(va_8 - va_0)
let qb_fc = 1e15*cb*(vb_8 - vb_0)
let a_less_b = qa_fc - qb_fc

* hold step as cmp falls at 2.44 us, droop after that over the window
meas tran hold_sampled find v(xcomp.hold) at=2.4u
meas tran hold_released find v(xcomp.hold) at=2.9u
meas tran hold_end find v(xcomp.hold) at=11u
let step = 1e3*(hold_released - hold_sampled)
let droop = 1e3*(hold_end - hold_released)

let ca_pf = 1e12*ca
let cb_pf = 1e12*cb
echo "caps a and b $&ca_pf pF and $&cb_pf pF by calibration"
echo "charge over the window: cap a $&qa_fc fC, cap b $&qb_fc fC"
echo "residual in the first two periods $&first_na nA, in the last two $&last_na nA, over the window $&window_na nA"
echo "hold_step_mv = $&step"
echo "hold_droop_mv = $&droop"
echo "a_less_b_fc = $&a_less_b"
echo "residual_na = $&residual"
.endc
.end
