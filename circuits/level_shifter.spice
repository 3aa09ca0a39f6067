.subckt level_shifter avdd dvdd vss in out outb
* input inverter at dvdd
xinp inb in dvdd dvdd sg13_lv_pmos w=0.84u l=0.13u
xinn inb in vss vss sg13_lv_nmos w=0.55u l=0.13u

* pull-downs see only dvdd on their gates, so they are wide enough to beat
* the latch twice over at sf, -20 C, avdd 3.6 V and dvdd 1.08 V
xpdx xb in vss vss sg13_hv_nmos w=6u l=0.6u ng=2
xpdxb x inb vss vss sg13_hv_nmos w=6u l=0.6u ng=2

* cross-coupled latch, weak by its length
xlax x xb avdd avdd sg13_hv_pmos w=0.5u l=1.5u
xlaxb xb x avdd avdd sg13_hv_pmos w=0.5u l=1.5u

* output inverters at avdd
xoutp out xb avdd avdd sg13_hv_pmos w=2u l=0.5u
xoutn out xb vss vss sg13_hv_nmos w=1u l=0.6u
xoutbp outb x avdd avdd sg13_hv_pmos w=2u l=0.5u
xoutbn outb x vss vss sg13_hv_nmos w=1u l=0.6u
.ends
