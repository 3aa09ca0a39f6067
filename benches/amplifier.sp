* amplifier: charge transfer of the sc_amplifier at three input differences

* supplies ramp from zero and the first bench frame starts two refresh
* patterns later, at tstart, so the amplifier starts up with no initial
* conditions and the refreshes run as in the frame from the start
.param tramp=1u tstart=7u
vavdd avdd 0 pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {tramp} {vddl})
vbench bench 0 pwl(0 0 {tramp} {vdd})

* bias from the bias block, its other outputs loaded by diodes
vbias bias_avdd 0 pwl(0 0 {tramp} {vdd})
iiref bias_avdd iref dc 1u
xbias bias_avdd 0 iref ibn_cmp ibp_cmp ibn_int ibp_int ibn ibp ibp_inj vrst vdump vpre vocm vpdr
+ bias_distribution
xlcn ibn_cmp ibn_cmp 0 0 sg13_hv_nmos w=2u l=2u
xlin ibn_int ibn_int 0 0 sg13_hv_nmos w=2u l=2u
xlcp ibp_cmp ibp_cmp bias_avdd bias_avdd sg13_hv_pmos w=1u l=1u
xlip ibp_int ibp_int bias_avdd bias_avdd sg13_hv_pmos w=1u l=1u
xljp ibp_inj ibp_inj bias_avdd bias_avdd sg13_hv_pmos w=1u l=1u

* controls at dvdd levels through 1 kohm
* a 3.5 us bench frame is cycles 136 to 191 of the channel frame, so xfr is
* high in its cycles 41 to 55 and the refreshes stop after cycle 47
vxfr xfr_source 0 pulse(0 {vddl} {tstart+2562.5n} 2n 2n 935.5n 3500n)
rxfr xfr_source xfr 1k
vcf1 cf1_source 0 pwl(0n {vddl} 62.5n {vddl} 64.5n 0 250n 0 252n {vddl} 312.5n {vddl} 314.5n 0 500n 0 502n {vddl} 562.5n {vddl} 564.5n 0 750n 0 752n {vddl} 812.5n {vddl} 814.5n 0 1000n 0 1002n {vddl} 1062.5n {vddl} 1064.5n 0 1250n 0 1252n {vddl} 1312.5n {vddl} 1314.5n 0 1500n 0 1502n {vddl} 1562.5n {vddl} 1564.5n 0 1750n 0 1752n {vddl} 1812.5n {vddl} 1814.5n 0 2000n 0 2002n {vddl} 2062.5n {vddl} 2064.5n 0 2250n 0 2252n {vddl} 2312.5n {vddl} 2314.5n 0 2500n 0 2502n {vddl} 2562.5n {vddl} 2564.5n 0 2750n 0 2752n {vddl} 2812.5n {vddl} 2814.5n 0 3500n 0) r=0
rcf1 cf1_source cf1 1k
vcf2 cf2_source 0 pwl(0n 0 125n 0 127n {vddl} 187.5n {vddl} 189.5n 0 375n 0 377n {vddl} 437.5n {vddl} 439.5n 0 625n 0 627n {vddl} 687.5n {vddl} 689.5n 0 875n 0 877n {vddl} 937.5n {vddl} 939.5n 0 1125n 0 1127n {vddl} 1187.5n {vddl} 1189.5n 0 1375n 0 1377n {vddl} 1437.5n {vddl} 1439.5n 0 1625n 0 1627n {vddl} 1687.5n {vddl} 1689.5n 0 1875n 0 1877n {vddl} 1937.5n {vddl} 1939.5n 0 2125n 0 2127n {vddl} 2187.5n {vddl} 2189.5n 0 2375n 0 2377n {vddl} 2437.5n {vddl} 2439.5n 0 2625n 0 2627n {vddl} 2687.5n {vddl} 2689.5n 0 2875n 0 2877n {vddl} 2937.5n {vddl} 2939.5n 0 3500n 0) r=0
rcf2 cf2_source cf2 1k

* integration caps, 4 pF each, precharged to va and vb through 1 kohm until
* cycle 38
vva vasrc 0 pwl(0 1.05 3500n 1.05 3502n 0.925 7000n 0.925 7002n 1.3) td={tstart}
vvb vbsrc 0 pwl(0 1.05 3500n 1.05 3502n 0.8 7000n 0.8 7002n 1.05) td={tstart}
rva vasrc va 1k
rvb vbsrc vb 1k
vpre pre 0 pulse({vdd} 0 {tstart+2437.5n} 2n 2n 1058.5n 3500n)
vpreb preb 0 pulse(0 {vdd} {tstart+2437.5n} 2n 2n 1058.5n 3500n)
xpan va pre capa 0 sg13_hv_nmos w=4u l=0.6u
xpap va preb capa bench sg13_hv_pmos w=4u l=0.5u
xpbn vb pre capb 0 sg13_hv_nmos w=4u l=0.6u
xpbp vb preb capb bench sg13_hv_pmos w=4u l=0.5u
xca1 capa 0 cap_cmim w=25.77u l=25.77u
xca2 capa 0 cap_cmim w=25.77u l=25.77u
xca3 capa 0 cap_cmim w=25.77u l=25.77u
xca4 capa 0 cap_cmim w=25.77u l=25.77u
xcb1 capb 0 cap_cmim w=25.77u l=25.77u
xcb2 capb 0 cap_cmim w=25.77u l=25.77u
xcb3 capb 0 cap_cmim w=25.77u l=25.77u
xcb4 capb 0 cap_cmim w=25.77u l=25.77u

xamp avdd dvdd 0 capa capb outp outn vocm xfr cf1 cf2 ibn ibp sc_amplifier

* sampler loads
xlp outp 0 cap_cmim w=25.77u l=25.77u
xln outn 0 cap_cmim w=25.77u l=25.77u

.control
set num_threads=1
save v(outp) v(outn) v(vocm) v(capa) v(capb) i(vavdd)
tran 0.2n 17.5u
let ramp_end = 1u
let tstart = 7u

* start-up in reset, output common mode and difference against vocm
let vcm_error = (v(outp) + v(outn))/2 - v(vocm)
let vdiff = v(outp) - v(outn)
foreach after 1 2 3 4 5
  let t_at = ramp_end + $after*1u
  let cm_at = 0
  let diff_at = 0
  meas tran cm_at find vcm_error at=$&t_at
  meas tran diff_at find vdiff at=$&t_at
  let cm_at_mv = cm_at*1e3
  let diff_at_mv = diff_at*1e3
  echo "startup_cm_error_{$after}us_mv = $&cm_at_mv"
  echo "startup_diff_{$after}us_mv = $&diff_at_mv"
end
let t_final = tstart - 50n
meas tran cm_final avg vcm_error from=$&t_final to=$&tstart
let cm_final_mv = cm_final*1e3
echo "startup_cm_error_final_mv = $&cm_final_mv"

let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn))/2
let vab = v(capa) - v(capb)
let k = 0
foreach name 0 125 250
  let t_start = tstart + k*3.5u + 2.5625u
  let t_end = tstart + (k+1)*3.5u
  let t_window = t_end - 50n
  * a failed measure would keep the previous frame's value
  let held = 0
  let out = 0
  let common = 0
  meas tran held find vab at=$&t_start
  meas tran out avg vd from=$&t_window to=$&t_end
  meas tran common avg vc from=$&t_window to=$&t_end
  let out_mv = out*1e3
  let held_mv = held*1e3
  echo "vout_{$name}_mv = $&out_mv"
  echo "vab_{$name}_mv = $&held_mv"
  echo "vout_cm_{$name}_v = $&common"
  if k > 0
    let ratio = out/held
    echo "ratio_{$name} = $&ratio"
  end
  if k = 0
    let out_zero = out
    let held_zero = held
  end
  let k = k + 1
end
let gain = (out - out_zero)/(held - held_zero)
echo "gain = $&gain"
meas tran supply avg i(vavdd) from=14u to=17.5u
let supply_ua = -supply*1e6
echo "supply_ua = $&supply_ua"
.endc
.end
