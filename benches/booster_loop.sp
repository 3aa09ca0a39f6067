input booster loop, phase margin by double injection

* supplies and the bias block from a 1 uA reference; the deck reads the bias
* block itself, because the core's own configuration lists only the drawn cells
.include $ROOT/circuits/bias_distribution.spice
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
iiref avdd iref 1u
xbias avdd 0 iref ibn1 ibp1 ibn2 ibp2 ibnamp ibpamp ibpinj vrst vdump vpre vocm vpdr bias_distribution

.include $ROOT/benches/bias_loads.spice

* photodiode, set per case below
vcathode cathode 0 {vdd}
iph cathode pd 5u
cpd pd 0 1p

* reset as after power-up: memory precharged off, d held on vdump, and
* rst on to give the idle caps a dc path
vlow low 0 0
vhigh highsrc 0 {vddl}
rhigh highsrc high 1k
xcomp avdd dvdd 0 pd sense low high vpre ibn1 ibp1 ambient_compensator
xint avdd dvdd 0 pd boost sense capa capb vrst vdump low low low high low ibn2 ibp2 correlating_integrator
vdump sense vdump 0

* loop broken at the booster gate
vt boost pd dc 0 ac 0
it 0 pd dc 0 ac 0

.control
set num_threads=1
let worst = 180

* with the memory off, m1 carries the light plus ib1: 4 uA (icg, where the
* loop is slowest) with 1 uA drawn from pd, and 10 uA with 5 uA of ambient
foreach light -1e-6 5e-6
  alter iph dc = $light
  op
  print v(pd) v(sense)
  alter it acmag=0
  alter vt acmag=1
  ac dec 40 1e4 1e11
  let tv = -v(pd)/v(boost)
  set first = $curplot
  alter it acmag=1
  alter vt acmag=0
  ac dec 40 1e4 1e11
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
  echo "light $light A: loop gain at dc $&dcgain, crossover $&fcross Hz, margin $&pm deg"
  if $light < 0
    echo "pm_booster_4ua_deg = $&pm"
  else
    echo "pm_booster_10ua_deg = $&pm"
  end
  if pm < worst
    let worst = pm
  end
end
echo "pm_booster_deg = $&worst"
.endc
.end
