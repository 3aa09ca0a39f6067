bias distribution operating point with block-style loads

* supplies and reference
vavdd avdd 0 {vdd}
vbooster avdd_bst 0 {vdd}
iiref avdd iref 1u
riref avdd iref 1g
ciref iref 0 1p

xbias avdd 0 iref ibn_cmp ibp_cmp ibn_int ibp_int ibn_amp ibp_amp ibp_inj vrst vdump vpre vocm vpdr bias_distribution

* nmos cascode diodes on the ibn pins
vsense_ibn_cmp ibn_cmp ncmp 0
xncmpc ncmp ncmp ncmpb 0 sg13_hv_nmos w=1u l=1u
xncmpb ncmpb ncmpb 0 0 sg13_hv_nmos w=1u l=4u
vsense_ibn_int ibn_int nint 0
xnintc nint nint nintb 0 sg13_hv_nmos w=1u l=1u
xnintb nintb nintb 0 0 sg13_hv_nmos w=1u l=4u
vsense_ibn_amp ibn_amp namp 0
xnampc namp namp nampb 0 sg13_hv_nmos w=1u l=1u
xnampb nampb nampb 0 0 sg13_hv_nmos w=1u l=4u

* pmos diodes on the ibp pins
vsense_ibp_cmp pcmp ibp_cmp 0
xpcmp pcmp pcmp avdd avdd sg13_hv_pmos w=1u l=4u
vsense_ibp_int pint ibp_int 0
xpint pint pint avdd avdd sg13_hv_pmos w=1u l=4u
vsense_ibp_amp pamp ibp_amp 0
xpamp pamp pamp avdd avdd sg13_hv_pmos w=1u l=4u
vsense_ibp_inj pinj ibp_inj 0
xpinj pinj pinj avdd avdd sg13_hv_pmos w=32u l=20u ng=32

* dump loads, zero in the first operating point
idump avdd vdump 0
ipdr avdd vpdr 0

* booster replica, 35 uA at w=20u l=1u, for the pd level
xbooster pd pd avdd_bst avdd_bst sg13_hv_pmos w=20u l=1u
ibooster pd 0 35u

.control
set num_threads=1
op
let ibn_cmp_na = i(vsense_ibn_cmp)*1e9
let ibn_int_na = i(vsense_ibn_int)*1e9
let ibn_amp_na = i(vsense_ibn_amp)*1e9
let ibp_cmp_na = i(vsense_ibp_cmp)*1e9
let ibp_int_na = i(vsense_ibp_int)*1e9
let ibp_amp_na = i(vsense_ibp_amp)*1e9
let ibp_inj_na = i(vsense_ibp_inj)*1e9
let supply_ua = -i(vavdd)*1e6
let pdr_offset_mv = (v(vpdr)-v(pd))*1e3
echo "ibn_cmp_na = $&ibn_cmp_na"
echo "ibn_int_na = $&ibn_int_na"
echo "ibn_amp_na = $&ibn_amp_na"
echo "ibp_cmp_na = $&ibp_cmp_na"
echo "ibp_int_na = $&ibp_int_na"
echo "ibp_amp_na = $&ibp_amp_na"
echo "ibp_inj_na = $&ibp_inj_na"
echo "ibn_pin_v = $&v(ncmp)"
echo "ibp_pin_v = $&v(pcmp)"
echo "vrst_v = $&v(vrst)"
echo "vdump_v = $&v(vdump)"
echo "vpre_v = $&v(vpre)"
echo "vocm_v = $&v(vocm)"
echo "vpdr_v = $&v(vpdr)"
echo "pd_v = $&v(pd)"
echo "vpdr_offset_mv = $&pdr_offset_mv"
echo "supply_ua = $&supply_ua"

* full dump loads
alter idump 10u
alter ipdr 2.5u
op
let pdr_offset_mv = (v(vpdr)-v(pd))*1e3
echo "vdump_10ua_v = $&v(vdump)"
echo "vpdr_2p5ua_v = $&v(vpdr)"
echo "vpdr_2p5ua_offset_mv = $&pdr_offset_mv"
.endc
.end
