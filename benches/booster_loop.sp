input booster loop, phase margin by double injection

* supplies and the bias block from a 1 uA reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
iiref avdd iref 1u
xbias avdd 0 iref ibn1 ibp1 ibn2 ibp2 ibnamp ibpamp ibpinj vrst vdump vpre vocm vpdr bias_distribution

* bias lines of the amplifier and injector end at their diode levels
vibnamp ibnamp 0 0.8
vibpamp ibpamp 0 {vdd-0.8}
vibpinj ibpinj 0 {vdd-0.8}

* photodiode, set below so that m1 carries the wanted current
vcathode cathode 0 {vdd}
iph cathode pd 5u
cpd pd 0 1p

* reset as after an ambient rise: memory precharged off, d on vdump
vhigh highsrc 0 {vddl}
rhigh highsrc high 1k
vlow low 0 0
xcomp avdd dvdd 0 pd sensec low high vpre ibn1 ibp1 ambient_compensator
xfront avdd 0 pd boost d ibn2 ibp2 integrator_front
vdump d vdump 0

* an unpowered integrator is placed only so that its cell file, which holds
* the input stage, is read
xunused 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 correlating_integrator

* loop broken at the booster gate
vt boost pd dc 0 ac 0
it 0 pd dc 0 ac 0

.control
set num_threads=1
let worst = 180
set iset = 5e-6
foreach target 4e-6 10e-6
  * two newton steps on the photocurrent, since m1 follows it one to one
  alter iph dc = $iset
  op
  let next = $target - @n.xfront.xm1.nsg13_hv_pmos[ids] + $iset
  set iset = $&next
  alter iph dc = $iset
  op
  let next = $target - @n.xfront.xm1.nsg13_hv_pmos[ids] + $iset
  set iset = $&next
  alter iph dc = $iset
  op
  let m1 = @n.xfront.xm1.nsg13_hv_pmos[ids]
  set m1now = $&m1
  print v(pd) v(xfront.gate) v(xfront.drain1) @n.xfront.xm1.nsg13_hv_pmos[vdss] @n.xfront.xboost.nsg13_hv_pmos[ids]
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
  meas ac fcross when loopmag=1 fall=1
  meas ac phcross find loopph when loopmag=1 fall=1
  let pm = 180 + phcross
  let dcgain = loopmag[0]
  echo "m1 $m1now A: loop gain at dc $&dcgain, crossover $&fcross Hz, margin $&pm deg"
  if $target < 5e-6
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
