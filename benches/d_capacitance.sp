capacitance of d with every switch on it open, from its ac admittance

* supplies and the bias block from a 1 uA reference
.include $ROOT/circuits/bias_distribution.spice
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
iiref avdd iref 1u
xbias avdd 0 iref ibn1 ibp1 ibn2 ibp2 ibnamp ibpamp ibpinj vrst vdump vpre vocm vpdr bias_distribution
.include $ROOT/benches/bias_loads.spice

* 2 uA of light, the memory precharged off, booster loop closed
vcathode cathode 0 {vdd}
iph cathode pd 2u
cpd pd 0 1p
vlow low 0 0
vhigh highsrc 0 {vddl}
rhigh highsrc high 1k
xcomp avdd dvdd 0 pd sense low high vpre ibn1 ibp1 ambient_compensator
xint avdd dvdd 0 pd pd sense capa capb vrst vdump low low low high low ibn2 ibp2 correlating_integrator

* the wire that joins the two cells, as estimated in the channel
cw_sense sense 0 1f

* d held at vdump by a 0 V source that carries the test voltage
vd sense vdump dc 0 ac 1

.control
set num_threads=1
save sense vdump vd#branch
op
ac lin 3 0.5e6 1e6
let cd = -imag(i(vd))/(2*pi*frequency)
let cd_ff = cd[2]*1e15
let drive = mag(v(sense)-v(vdump))
let drive_1mhz = drive[2]
echo "d_cd_ff = $&cd_ff"
echo "d_drive_1mhz = $&drive_1mhz"
.endc
.end
