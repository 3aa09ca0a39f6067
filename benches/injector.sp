test injector into a held pd node

* supplies and bias
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
iiref avdd iref 1u
riref avdd iref 1g
ciref iref 0 1p
xbias avdd 0 iref ibn_cmp ibp_cmp ibn_int ibp_int ibn_amp ibp_amp ibp_inj vrst vdump vpre vocm vpdr bias_distribution

* pd stand-in
* a booster replica sets the level of pd at each corner, a bench source holds it
vbooster avdd_bst 0 {vdd}
xbooster pdlevel pdlevel avdd_bst avdd_bst sg13_hv_pmos w=20u l=1u
ibooster pdlevel 0 35u
epd pdsource 0 pdlevel 0 1
rpd pdsource pdsense 1k
vpdsense pd pdsense 0
cpd pd 0 1p

xinj avdd dvdd 0 pd vpdr leg0 leg1 leg2 leg3 amb ibp_inj test_injector

* control lines through 1 kohm
vleg0 leg0s 0 dc 0
rleg0 leg0s leg0 1k
vleg1 leg1s 0 dc 0
rleg1 leg1s leg1 1k
vleg2 leg2s 0 dc 0
rleg2 leg2s leg2 1k
vleg3 leg3s 0 dc 0 pulse(0 {vddl} 100n 2n 2n 498n 1u)
rleg3 leg3s leg3 1k
vamb ambs 0 dc 0
ramb ambs amb 1k

.control
set num_threads=1
* static codes
op
let h = v(avdd)/2
set half = $&h
set vl = $&v(dvdd)
let code0_na = i(vpdsense)*1e9
echo "code0_na = $&code0_na"

alter vleg0 dc = $vl
op
let code1_na = i(vpdsense)*1e9
let code1_error_pct = (code1_na/31.25-1)*100
echo "code1_na = $&code1_na"
echo "code1_error_pct = $&code1_error_pct"

alter vleg0 dc = 0
alter vleg3 dc = $vl
op
let code8_na = i(vpdsense)*1e9
let code8_error_pct = (code8_na/250-1)*100
echo "code8_na = $&code8_na"
echo "code8_error_pct = $&code8_error_pct"

alter vleg0 dc = $vl
alter vleg1 dc = $vl
alter vleg2 dc = $vl
op
let code15_na = i(vpdsense)*1e9
let code15_error_pct = (code15_na/468.75-1)*100
let offset_mv = (v(vpdr)-v(pd))*1e3
echo "code15_na = $&code15_na"
echo "code15_error_pct = $&code15_error_pct"
echo "vpdr_offset_code15_mv = $&offset_mv"

alter vleg0 dc = 0
alter vleg1 dc = 0
alter vleg2 dc = 0
alter vleg3 dc = 0
alter vamb dc = $vl
op
let amb_na = i(vpdsense)*1e9
let amb_error_pct = (amb_na/2000-1)*100
let offset_mv = (v(vpdr)-v(pd))*1e3
echo "amb_na = $&amb_na"
echo "amb_error_pct = $&amb_error_pct"
echo "vpdr_offset_amb_mv = $&offset_mv"
set ambient = $&i(vpdsense)

* code 8 switched at 1 MHz with amb on
* the windows are 500 ns each and start at leg3's own steering edge, and the
* ambient current is taken out first because the compensator removes it in the channel
save i(vpdsense) v(xinj.on3b) v(pd) v(vpdr)
tran 0.2n 3.2u 0 1n
meas tran t_on when v(xinj.on3b)=$half fall=3
meas tran t_off when v(xinj.on3b)=$half rise=3
let t_mid = t_on+500n
let t_end = t_on+1u
let signal = i(vpdsense)-$ambient
meas tran q_on integ signal from=$&t_on to=$&t_mid
meas tran q_off integ signal from=$&t_mid to=$&t_end
let q8_fc = (q_on-q_off)*1e15
let q8_error_pct = (q8_fc/125-1)*100
let on_window_ns = (t_off-t_on)*1e9
echo "q8_fc = $&q8_fc"
echo "q8_error_pct = $&q8_error_pct"
echo "on_window_ns = $&on_window_ns"
.endc
.end
