# Integrator layout: slot between the capacitor plates

M5.f failed once in correlating_integrator: "Min. space of Metal5 lines if at least one line is wider than 10.0 um and the parallel run is more than 10.0 um is 0.6 um" (the kit's layout rules, section 5.17, Metaln). Each row of the capacitor array draws its own metal5 bottom plate 0.6 um beyond its MIM units, and the gate row and the lower cap row stand 1.5 um apart, so their two plates, each about 27 um wide, left a slot 0.3 um wide and 108 um long between them at y = 74.43 um. The plate frame joins both plates at the ends of the slot, so the slot is a notch of one polygon. The kit's KLayout deck reported nothing on this layout, both in the sign-off's drc check and in a run of its run_drc.py without density rules; a space check that takes notches as well as spaces, run here outside the project, reports the slot.

Both plates are on vss, so one metal5 plate now spans the two rows and the gap between them. The upper cap row keeps its own plate, 7.0 um away across the tab channel. No wire on a lower layer runs under the gap.

On extraction the wiring capacitance to vss of capa and capb each rises by 0.26 fF and that of cggate by 0.52 fF; no other element of the extracted netlist changes. In `signoff sim signoff/bollard_null_core.toml residual --corner tt` on the extracted core, a_less_b is 0.18657 fC and the residual 9.7675 nA with the shared plate, against 0.18697 fC and 9.7674 nA with the slot (the tree of commit 1b012be).
