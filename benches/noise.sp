noise: .noise spectra of the input stage and the amplifier, for a dynamic range estimate

* ngspice has no periodic noise analysis, so the clocked channel is estimated
* from two stationary states. bollard_null.noise weights the spectra written
* here by the correlation window and adds shot noise and kT/C analytically

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
vhigh high 0 {vddl}
vlow low 0 0

* front end at 5 uA ambient, with its own bias block
.subckt front avdd dvdd pd d capa cmp pre vhold
iiref avdd iref 1u
xbias avdd 0 iref ibn1 ibp1 ibn2 ibp2 ibnamp ibpamp ibpinj vrst vdump vpre vocm vpdr bias_distribution
vibnamp ibnamp 0 0.8
vibpamp ibpamp 0 {vdd-0.8}
vibpinj ibpinj 0 {vdd-0.8}
von on 0 {vddl}
voff off 0 0
xcomp avdd dvdd 0 pd d cmp pre vhold ibn1 ibp1 ambient_compensator
* rst stays on to give the idle caps a dc path
xint avdd dvdd 0 pd pd d capa capb vrst vdump off off off on pre ibn2 ibp2 correlating_integrator
.ends

* sampling copy: memory diode-connected through the input stage, as in the dark slot
vcathode cathode 0 {vdd}
iphs cathode pds dc 5u
cpds pds 0 1p
vpark park 0 0.6
xsample avdd dvdd pds ds capas high low park front

* integrating copy: a floating hold node has no operating point, so the
* diode-connect switch stays closed onto d, which a source holds at the
* sampled voltage. The switch's own noise on the hold then counts, which the
* real open hold does not have, so the estimate errs high. i(vmeas) is the
* current that the caps would collect
iphn cathode pdn dc 5u ac 1
cpdn pdn 0 1p
vhold hold 0 1.1
xnoise avdd dvdd pdn dn capan high low hold front
vmeas dn dref 0
vdref dref 0 1.1
hmeas icaps 0 vmeas 1
icalib 0 capan dc 0 ac 0

* amplifier core in transfer with its own bias block
* the refresh caps stay on the outputs (cf2), because with both refresh
* phases off their plates have no dc path
iirefa avdd irefa 1u
xbiasa avdd 0 irefa ibncmp ibpcmp ibnint ibpint ibna ibpa ibpinja vrsta vdumpa vprea vocma vpdra
+ bias_distribution
xlcn ibncmp ibncmp 0 0 sg13_hv_nmos w=2u l=2u
xlin ibnint ibnint 0 0 sg13_hv_nmos w=2u l=2u
xlcp ibpcmp ibpcmp avdd avdd sg13_hv_pmos w=1u l=1u
xlip ibpint ibpint avdd avdd sg13_hv_pmos w=1u l=1u
xljp ibpinja ibpinja avdd avdd sg13_hv_pmos w=1u l=1u
xcore avdd 0 capa capb outp outn outp outn cmc vocma ibpa
+ avdd 0 0 avdd 0 avdd avdd 0 ibna ibpa amplifier_core

* an unpowered amplifier is placed only so that its cell file, which holds
* the core, is read
xunused 0 0 0 0 0 0 0 0 0 0 0 0 0 sc_amplifier

* integration caps at the inputs, with the noise input under cap A
vin abot 0 dc 0 ac 1
xca1 capa abot cap_cmim w=25.82u l=25.82u
xca2 capa abot cap_cmim w=25.82u l=25.82u
xca3 capa abot cap_cmim w=25.82u l=25.82u
xca4 capa abot cap_cmim w=25.82u l=25.82u
xcb1 capb 0 cap_cmim w=25.82u l=25.82u
xcb2 capb 0 cap_cmim w=25.82u l=25.82u
xcb3 capb 0 cap_cmim w=25.82u l=25.82u
xcb4 capb 0 cap_cmim w=25.82u l=25.82u

* sampler loads
xlp outp 0 cap_cmim w=25.77u l=25.77u
xln outn 0 cap_cmim w=25.77u l=25.77u

* dc state of the capacitive nodes
* the inputs and cmc are held only by capacitors. The 1 TH inductors set them
* at dc and are open over the whole sweep: each input sits 0.35 V below the
* opposite output, as the charge on cf leaves it at zero signal, and cmc where
* the sense caps hold it
vosa outn osa 0.35
lfa osa capa 1e12
vosb outp osb 0.35
lfb osb capb 1e12
bcm cmdc 0 v = (v(outp)+v(outn))/2 + v(ibpa) - v(vocma)
lcm cmdc cmc 1e12

.control
set num_threads=1
option sparse

* sample the ambient
op
let vh = v(ds)
echo "hold sampled at $&vh V"
alter vhold dc = vh
alter vdref dc = vh

* integrating state
op
let idc = i(vmeas)*1e9
let amp_cm = (v(outp)+v(outn))/2
let vhn = v(xnoise.xcomp.hold)
echo "dc current into the caps $&idc nA, hold at $&vhn V, amplifier output common mode $&amp_cm V"

* cap a from its admittance at 1 GHz, far above the reset switch corner
alter iphn acmag = 0
alter icalib acmag = 1
ac lin 1 1g 1g
let cs = imag(1/v(capan))/(2*pi*1e9)
set csval = "$&cs"
alter icalib acmag = 0
alter iphn acmag = 1

let cf = @c.xcore.xcfp1.c1[capacitance] + @c.xcore.xcfp2.c1[capacitance]
let ambient = @iphn[dc]
echo "integration_cap $csval" > noise_values.txt
echo "feedback_cap $&cf" >> noise_values.txt
echo "ambient_current $&ambient" >> noise_values.txt
echo "window_periods 8" >> noise_values.txt
echo "beacon_period 1e-6" >> noise_values.txt

set wr_singlescale
set wr_vecnames
noise v(icaps) iphn dec 20 10 1g 1
setplot previous
wrdata noise_stage.txt all

noise v(outp, outn) vin dec 20 10 1g 1
setplot previous
wrdata noise_amplifier.txt all
.endc
.end
