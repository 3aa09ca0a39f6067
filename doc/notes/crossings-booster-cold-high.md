# Booster margin at the cold, high-supply crossings

On the drawn core of commit 630043e, booster_loop gave 58.2 degrees at ff, -20 C, 3.6 V and 57.9 degrees at sf, -20 C, 3.6 V, both at 10 uA through M1, against at least 60. The schematic gives 72.0 and 71.6 degrees there.

Cause: the extracted capacitance is spread over several nets. Removing every coupling capacitor of the extracted integrator at ff, -20 C, 3.6 V raised the margin to 67.8 degrees, and removing those of one net at a time gained at most 5.5 degrees (pd), then 4 (drain1), 3 (boost, vg2) and 2 (vcn, ibn). Removing the couplings of ibn alone lost 5 degrees, so no single wire could be moved to mend it. The rest is the extracted devices themselves, and the cold, fast NMOS sink.

Fix: the booster and its sink were widened by half (39 um with six fingers, 96 um with six fingers, 69 uA at tt), which keeps the booster's current density and so pd's tracking of vpdr. The booster's output pole moves up with its conductance. This gave 66.4 and 65.9 degrees at the two crossings, 70.0 to 71.4 degrees on the extracted core at tt, ss_cold and ff_hot, and 0.498 mW of supply power in the tt frame. Widening the sink alone gave 67.2 degrees but lowered pd by 33 mV against vpdr, so it was not kept.
