* ota_loops: differential and common-mode loop gain of the sc_amplifier ota

* one switch state of the amplifier core with its loads
* the loop is broken between drv (ota outputs) and out (everything they drive)
.subckt loop_case avdd vss drvp drvn outp outn xfr=0 cf2=1 vos=0 vicm=1.15
iiref avdd iref dc 1u
xbias avdd vss iref ibn_cmp ibp_cmp ibn_int ibp_int ibn ibp ibp_inj vrst vdump vpre vocm vpdr
+ bias_distribution
xlcn ibn_cmp ibn_cmp vss vss sg13_hv_nmos w=2u l=2u
xlin ibn_int ibn_int vss vss sg13_hv_nmos w=2u l=2u
xlcp ibp_cmp ibp_cmp avdd avdd sg13_hv_pmos w=1u l=1u
xlip ibp_int ibp_int avdd avdd sg13_hv_pmos w=1u l=1u
xljp ibp_inj ibp_inj avdd avdd sg13_hv_pmos w=1u l=1u
vxon xon vss {xfr*vdd}
vxonb xonb vss {(1-xfr)*vdd}
vc1 c1 vss {(1-cf2)*vdd}
vc1b c1b vss {cf2*vdd}
xcore avdd vss capa capb drvp drvn outp outn cmc vocm ibp
+ xon xonb xonb xon c1 c1b c1b c1 ibn ibp amplifier_core

* sampler loads and integration caps
xlp outp vss cap_cmim w=25.77u l=25.77u
xln outn vss cap_cmim w=25.77u l=25.77u
xca1 capa vss cap_cmim w=25.77u l=25.77u
xca2 capa vss cap_cmim w=25.77u l=25.77u
xca3 capa vss cap_cmim w=25.77u l=25.77u
xca4 capa vss cap_cmim w=25.77u l=25.77u
xcb1 capb vss cap_cmim w=25.77u l=25.77u
xcb2 capb vss cap_cmim w=25.77u l=25.77u
xcb3 capb vss cap_cmim w=25.77u l=25.77u
xcb4 capb vss cap_cmim w=25.77u l=25.77u

* operating point only
* the switched-capacitor cmfb settles where its sense caps hold vocm - ibp, and
* in transfer the inputs sit at vicm with the outputs vos apart. The 1 TH
* inductors set that at dc and are open over the whole sweep
bcm cmdc vss v = (v(outp)+v(outn))/2 + v(ibp) - v(vocm)
lcm cmdc cmc 1e12
vosa outn osa {xfr*(1.5 - vicm - vos/2)}
lfa osa capa 1e12
vosb outp osb {xfr*(1.5 - vicm + vos/2)}
lfb osb capb 1e12
.ends

.param case_xfr=0 case_cf2=1 case_vos=0

vavdd avdd 0 {vdd}

* output pins
* a cold solve of some cases fails gmin and source stepping, and the transient
* fallback cannot act through the 1 TH inductors. Each case therefore starts
* with its outputs pinned at a guess (release at 0, 1 S), sweeps release up to
* 15 (1 fS) to let the loop take them, and is solved again with the pins moved
* to where the sweep ended. The pins' inductors keep them off the ac sweep
vrelease release 0 0
vpinp pinp 0 1.5
bpinp pinp pinsp i = (v(pinp)-v(pinsp))*pow(10, -v(release))
lpinp pinsp outp 1e12
vpinn pinn 0 1.5
bpinn pinn pinsn i = (v(pinn)-v(pinsn))*pow(10, -v(release))
lpinn pinsn outn 1e12

* whole block in reset with both refresh phases held on, which pins its
* outputs to vocm and cmc to the bias without a loop. It gives the quiescent
* supply current and the second-stage imbalance that the cmfb must trim
vblock block_avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
vcapa block_capa 0 1.0
vcapb block_capb 0 1.0
vbias bias_avdd 0 {vdd}
iiref bias_avdd iref dc 1u
xbias bias_avdd 0 iref ibn_cmp ibp_cmp ibn_int ibp_int block_ibn block_ibp ibp_inj vrst vdump vpre
+ bias_vocm vpdr bias_distribution
xlcn ibn_cmp ibn_cmp 0 0 sg13_hv_nmos w=2u l=2u
xlin ibn_int ibn_int 0 0 sg13_hv_nmos w=2u l=2u
xlcp ibp_cmp ibp_cmp bias_avdd bias_avdd sg13_hv_pmos w=1u l=1u
xlip ibp_int ibp_int bias_avdd bias_avdd sg13_hv_pmos w=1u l=1u
xljp ibp_inj ibp_inj bias_avdd bias_avdd sg13_hv_pmos w=1u l=1u
* the trim current is read from a source at vocm, since the bias block's vocm
* carries no dc load
vblock_vocm block_vocm 0 1.5
xblock block_avdd dvdd 0 block_capa block_capb block_outp block_outn block_vocm 0 dvdd dvdd
+ block_ibn block_ibp sc_amplifier

* the block's level shifters are latches, and at fs_hot_low gmin and source
* stepping fail from a guess that leaves them undecided
.nodeset v(xblock.xlsx.x)=0 v(xblock.xlsx.xb)={vdd}
.nodeset v(xblock.xls1.x)={vdd} v(xblock.xls1.xb)=0 v(xblock.xls2.x)={vdd} v(xblock.xls2.xb)=0
xcase avdd 0 drvp drvn outp outn loop_case xfr={case_xfr} cf2={case_cf2} vos={case_vos}

* probes
evp drvp mp vvp 0 1
vmp mp outp 0
gip 0 outp vip 0 1
evn drvn mn vvn 0 1
vmn mn outn 0
gin 0 outn vin 0 1
vvp vvp 0 dc 0 ac 0
vvn vvn 0 dc 0 ac 0
vip vip 0 dc 0 ac 0
vin vin 0 dc 0 ac 0

.control
set num_threads=1
let worst_d = 360
let worst_c = 360
let worst_gain = 1000
let worst_op = 0
* made here, before any analysis, so that they live in the const plot, which
* destroy all keeps
let op_err = 0
let op_drift = 0
let last = 0
let guess = 0
compose c_xfr values 0 0 1 1 1 1 1 1
compose c_cf2 values 1 0 1 1 1 0 0 0
compose c_vos values 0 0 1 0 (-1) 1 0 (-1)
let k = 0

foreach name reset reset_cf1 transfer_pos transfer_zero transfer_neg transfer_pos_cf1 transfer_zero_cf1 transfer_neg_cf1
  let xv = c_xfr[k]
  let cv = c_cf2[k]
  let ov = c_vos[k]
  alterparam case_xfr = $&xv
  alterparam case_cf2 = $&cv
  alterparam case_vos = $&ov

  * operating point
  reset
  destroy all
  let guess = 1.5+xv*ov/2
  alter vpinp dc = guess
  let guess = 1.5-xv*ov/2
  alter vpinn dc = guess
  dc vrelease 0 15 0.25
  set plot_sweep = $curplot
  let last = length(v(release)) - 1
  alter vpinp dc = v(outp)[last]
  alter vpinn dc = v(outn)[last]
  alter vrelease dc = 0
  op

  * operating point check
  * the inductors carry no voltage at dc, so cmc, capa and capb must equal
  * cmdc, osa and osb, and the pinned solve must match the sweep's last point,
  * where the pins were released. A transient fallback misses the first by
  * 0.27 V to 2.2 V, and a failed solve leaves no plot, so op_err and op_drift
  * keep 1e9
  let op_err = 1e9
  let op_drift = 1e9
  let op_err = 1e3*(abs(v(xcase.cmc)-v(xcase.cmdc))+abs(v(xcase.capa)-v(xcase.osa))+abs(v(xcase.capb)-v(xcase.osb)))
  let op_drift = abs(15-{$plot_sweep}.v(release)[last])
  let op_drift = op_drift+abs({$plot_sweep}.v(xcase.cmc)[last]-v(xcase.cmc))
  let op_drift = op_drift+abs({$plot_sweep}.v(xcase.xcore.inp)[last]-v(xcase.xcore.inp))
  let op_drift = op_drift+abs({$plot_sweep}.v(xcase.xcore.inn)[last]-v(xcase.xcore.inn))
  let op_drift = op_drift+abs({$plot_sweep}.v(xcase.xcore.xota.n1p)[last]-v(xcase.xcore.xota.n1p))
  let op_drift = op_drift+abs({$plot_sweep}.v(xcase.xcore.xota.n1n)[last]-v(xcase.xcore.xota.n1n))
  let op_err = op_err+1e3*op_drift

  * the whole block, solved with every case, is read once
  if k = 0
    let supply = -i(vblock)*1e6
    let trim = i(vblock_vocm)*1e6
    echo "ota_supply_ua = $&supply"
    echo "cm_trim_ua = $&trim"
  end

  * differential, voltage then current injection
  alter vvp acmag=1
  alter vvn acmag=-1
  alter vip acmag=0
  alter vin acmag=0
  ac dec 20 10 10g
  set plot_dv = $curplot
  alter vvp acmag=0
  alter vvn acmag=0
  alter vip acmag=1
  alter vin acmag=-1
  ac dec 20 10 10g
  set plot_di = $curplot

  * common mode, voltage then current injection
  alter vip acmag=0
  alter vin acmag=0
  alter vvp acmag=1
  alter vvn acmag=1
  ac dec 20 10 10g
  set plot_cv = $curplot
  alter vvp acmag=0
  alter vvn acmag=0
  alter vip acmag=1
  alter vin acmag=1
  ac dec 20 10 10g

  * loop gain from both injections (Tian)
  let tv = -({$plot_dv}.v(drvp)-{$plot_dv}.v(drvn))/({$plot_dv}.v(outp)-{$plot_dv}.v(outn))
  let ti = -({$plot_di}.i(vmp)-{$plot_di}.i(vmn))/(2+{$plot_di}.i(vmp)-{$plot_di}.i(vmn))
  let td = (tv*ti-1)/(tv+ti+2)
  let tv = -({$plot_cv}.v(drvp)+{$plot_cv}.v(drvn))/({$plot_cv}.v(outp)+{$plot_cv}.v(outn))
  let ti = -(i(vmp)+i(vmn))/(2+i(vmp)+i(vmn))
  let tc = (tv*ti-1)/(tv+ti+2)
  let av = db(({$plot_dv}.v(drvp)-{$plot_dv}.v(drvn))/({$plot_dv}.v(xcase.xcore.inp)-{$plot_dv}.v(xcase.xcore.inn)))
  let gain = av[0]

  * a failed measure would keep the previous case's value, so start from a
  * margin of zero
  let fu = 0
  let pu = -180
  let fc = 0
  let pc = -180
  let mag = db(td)
  let phase = 180/pi*cph(td)
  meas ac fu when mag=0 fall=1
  meas ac pu find phase at=fu
  let pm_d = 180 + pu
  let mag = db(tc)
  let phase = 180/pi*cph(tc)
  meas ac fc when mag=0 fall=1
  meas ac pc find phase at=fc
  let pm_c = 180 + pc
  let fu_mhz = fu/1e6
  let fc_mhz = fc/1e6
  * a case whose operating point was not found has no margin to give
  if op_err > 1
    echo "ota_loops: no operating point found for case $name"
    let pm_d = 0
    let pm_c = 0
    let gain = 0
  end
  echo "op_error_{$name}_mv = $&op_err"
  echo "pm_differential_{$name}_deg = $&pm_d"
  echo "unity_differential_{$name}_mhz = $&fu_mhz"
  echo "pm_common_mode_{$name}_deg = $&pm_c"
  echo "unity_common_mode_{$name}_mhz = $&fc_mhz"
  echo "ota_gain_{$name}_db = $&gain"
  if pm_d < worst_d
    let worst_d = pm_d
  end
  if pm_c < worst_c
    let worst_c = pm_c
  end
  if op_err > worst_op
    let worst_op = op_err
  end
  if gain < worst_gain
    let worst_gain = gain
  end
  let k = k + 1
end
echo "pm_differential_deg = $&worst_d"
echo "pm_common_mode_deg = $&worst_c"
echo "ota_gain_db = $&worst_gain"
echo "op_error_mv = $&worst_op"
.endc
.end
