ambient sampling loop, phase margin by double injection

* supplies and the bias block from a 1 uA reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
iiref avdd iref 1u
xbias avdd 0 iref ibn1 ibp1 ibn2 ibp2 ibnamp ibpamp ibpinj vrst vdump vpre vocm vpdr bias_distribution

.include $ROOT/benches/bias_loads.spice

* photodiode
vcathode cathode 0 {vdd}
iph cathode pd 0
cpd pd 0 1p

* compensate: cmp high, every switch on d open
* rst is held on only to give the floating caps a dc path
vhigh highsrc 0 {vddl}
rhigh highsrc high 1k
vlow low 0 0
xcomp avdd dvdd 0 pd sensec high low vpre ibn1 ibp1 ambient_compensator
xint avdd dvdd 0 pd pd sensei capa capb vrst vdump low low low high low ibn2 ibp2 correlating_integrator

* loop broken at sense, the memory side seen as the load
vt sensec sensei dc 0 ac 0
it 0 sensei dc 0 ac 0

.control
set num_threads=1
let worst = 180
foreach amb 0 5e-6
  alter iph dc = $amb
  op
  print v(pd) v(sensei) v(xcomp.hold)
  alter it acmag=0
  alter vt acmag=1
  ac dec 40 1e3 1e10
  let tv = -v(sensei)/v(sensec)
  set first = $curplot
  alter it acmag=1
  alter vt acmag=0
  ac dec 40 1e3 1e10
  let ir = -i(vt)
  let ti = (1 - ir)/ir
  let loop = ({$first}.tv*ti - 1)/({$first}.tv + ti + 2)
  let loopmag = mag(loop)
  let loopph = 180/pi*cph(loop)

  * a failed measure would keep the previous case's value, so start from a
  * margin of zero
  let fcross = 0
  let phcross = -180
  meas ac fcross when loopmag=1 fall=1
  meas ac phcross find loopph when loopmag=1 fall=1
  let pm = 180 + phcross

  * cph can start a turn up, so the margin is brought into -180 to 180
  if pm > 180
    let pm = pm - 360
  end
  let dcgain = loopmag[0]
  echo "ambient $amb: loop gain at dc $&dcgain, crossover $&fcross Hz, margin $&pm deg"
  if pm < worst
    let worst = pm
  end
end
echo "pm_sampling_deg = $&worst"
.endc
.end
