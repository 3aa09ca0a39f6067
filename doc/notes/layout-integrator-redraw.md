# Integrator layout: mirrored switch cluster and the filtered Icg gate

The drawn integrator carried an offset of its own, cap A less cap B of 30.2 fC at tt, from the phase enable lines coupling onto ibn, ibp and the other bias lines (see the note on the phase lines coupled onto the bias lines). The cell was redrawn around that finding, and the revised schematic's new devices were drawn into it: the pre shifter, the Icg gate line's 4 uA feed, its 1:1 diode, the 1.6 Mohm rhigh, four 1 pF gate units, the bypass with its half-size dummy, and the Icg sink at L = 4 um. The compensator gained the Ib1 bypass dummy.

## Placement

The switch cluster is a mirror about the array's axis: a.tn and b.tn, a.tp and b.tp stand at equal distances on either side, with d.tp on the axis. The cluster gets a lead before the booster when its sink side is the longer, and the bias port drops past the cluster are matched by a spacer of the same width before it. The pha and phb enable lines therefore run the same length from their logic to their switches on the same two tracks, which over the cluster have an empty track below and a vss shield above.

The tracks are kept in groups with a vss shield track between them, each shield running the band's full width and tied to the vss rail at both ends: the dmp enable lines, the reset and cap lines, the bias lines (tail, ibn, vcn, boost, vg2, drain1, pd, vdump), the pre lines and the shifter and logic tracks, and at the top ibp, cgref and vrep. Two vss drops, placed as mirror images, stand between a.tn and d.tn and between b.tn and the cascode. The bias ports leave the band in one group, ibp farthest from phb's first drops.

The filtered Icg gate (cggate) joins the sink, the bypass and the dummy on a low metal3 bar inside the cluster, under every track, so that no switch gate line crosses it. It rises past the dummy to a metal3 bus over the band, which holds the tabs of the four gate units (a row under the integration caps) and the rhigh, placed right of the array. The rhigh's far end (cgref) drops into the band at the right end. The dummy's two ends are joined in metal1 under it and reach the gate line through one drop, so that the dummy's gate line meets the filtered gate on one side only, as the bypass's does. The compensator's dummy is drawn the same way, and the filtered Ib1 line there has a vss shield track below it.

A p+ ring stands around the input cluster (booster, M1, M2, the switches, the cascode, the Icg sink, its diode, bypass and dummy, and the reference diodes), and another around the compensator's memory, cascode, precharge switch, dummy and switch. The ptap row along the vss rail closes each ring below.

The vss rail under the integrator's ring is cut from the rails of the logic and shifters on either side, and reaches the vss pin on a metal2 strap of its own under the band. The integration caps' plate frame stands on the ring's rail. The shifters' rails join each other through the shield tracks, and the reset shifter's rail joins them at the pin's end. In the compensator the shifters' rail is cut from the bias and memory rail, which reaches the pin on a metal2 strap of its own. The extraction is capacitance only and the substrate joins the rails, so the straps move the simulated figures only through the wiring capacitance they change.

## Results

Extracted core of commit d671c2e, one `signoff sim signoff/bollard_null_core.toml residual --corner CORNER` run each:

| Corner | A less B | Residual | Hold step | Hold droop |
|---|---|---|---|---|
| tt | -0.06 fC | 9.9 nA | -0.31 mV | 0.000 mV |
| ss_cold | 1.05 fC | 5.0 nA | -0.05 mV | 0.000 mV |
| ff_hot | -0.10 fC | 20.4 nA | -0.92 mV | 0.001 mV |

The schematic reads -0.16 fC and 12.8 nA at tt (`--schematic`, commit 21cb687, whose extracted figures were the same as above to the digits shown). The booster loop keeps its margin on the redrawn cell: pm_booster is 67.4 degrees at tt, 65.4 at ss_cold and 67.2 at ff_hot (`signoff sim signoff/bollard_null_core.toml booster_loop`, extracted, commit d671c2e).

d's whole capacitance from the d_capacitance bench is 6.12 fF at tt (extracted, commit 21cb687), of which 2.91 fF is the integrator's wiring of sense, against 6.10 fF and 2.81 fF before the redraw.

`signoff run signoff/bollard_null_core.toml --only drc,lvs,pex` passes both cells on commit d671c2e. Cell areas are 31052 um2 (integrator) and 2700 um2 (compensator).

Wiring capacitance of the enable lines on the same extraction:

| Line | pha | phb |
|---|---|---|
| en | 28.8 fF | 28.8 fF |
| enb | 30.6 fF | 31.1 fF |

## Phase lines on the filtered nodes

Each check below removes capacitors from a copy of the extracted tt run of commit d671c2e (deck and netlist as the sign-off left them in build/) and runs the copy with ngspice as the sign-off does.

| Capacitors removed | Total | A less B at tt |
|---|---|---|
| none | 0 | -0.06 fC |
| phb's nets to the filtered Icg gate | 0.065 fF | -0.62 fC |
| every phase net to the Icg gate and to cgref | 0.771 fF | -0.27 fC |
| the cmp shifter's nets to the filtered Ib1 line | 0.334 fF | -0.17 fC |

The filtered Icg gate carries no extracted capacitance to any net of pha or dmp. phb's enable lines cross the gate line's riser, 0.036 fF from en and 0.028 fF from enb, which swing in opposite directions, so the net of the pair is 0.008 fF. Removing them moves A less B by 0.56 fC, which by the arithmetic of the revision (0.05 fF from a 3.3 V line onto 4 pF is 5 fC) is a net coupling of about 0.006 fF. cgref, ahead of the resistor, carries 0.71 fF from phb's enable and logic lines, whose edges the 1.6 Mohm and 4 pF filter.

The phase lines are drawn in the integrator only, so they have no extracted coupling onto the compensator's filtered Ib1 line. The cmp shifter's nets, which switch before the window, carry 0.33 fF onto it.

Both bypasses still see their gate lines unequally. The Icg gate carries 0.38 fF from prehv (bypass) and 0.61 fF from prehvb (dummy), and the Ib1 line 1.14 fF from prehv (dummy) and 0.87 fF from prehvb (bypass). When pre falls these leave about 0.19 mV on the 4 pF Icg gate and about 0.9 mV on the 1 pF Ib1 line from wiring alone, before the devices' own charge. With the final circuits and this layout the whole-channel benches at tt read a first frame 0.25 mV from the third (startup: 498.8, 499.6 and 499.1 mV, `signoff sim signoff/bollard_null.toml startup --corner tt`, commit a7f4c6e) and an ambient shift of 0.69 mV (ambient, nominal case only, commit 8927cb5, the run stopped before its mismatch samples ended). Both hold the drawn core as extracted, and both commits draw the same cells as d671c2e. Neither bench was run at the other corners.

## Not drawn

The dump switch's NMOS stays at the A end of the switch group, next to a.tn, behind the vss drop, because the kit's HV devices are at least 0.3 um wide and the switch is at that width, so it cannot be split into two halves. Two minimum devices, one at each end, would double its width, and the charge that it leaves on d as dmp opens at the end of cycle 47 goes onto cap A, which pha joins on the next edge in every frame, so that was not done. d.tp is on the axis. The booster, M1 and M2 stay on the A side and the Icg sink, its diode and the references on the B side, so the bias lines' own drops are not mirrored. What they leave on ibp and vcn was kept small by the port order and the shields rather than by placement.
