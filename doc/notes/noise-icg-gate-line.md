# Filtered gate line of the Icg sink

The Icg sink takes its gate from a line of its own. A 1:1 diode of the sink's geometry is fed with 4 uA from four units of the integrator's ibp diode, and its voltage reaches the sink's gate through 1.6 Mohm of rhigh, with 4 pF of cap_cmim on the gate itself. A charge coupled onto the gate then moves it by Cc/C and does not wait on the resistor. During the power-up hold the resistor is shorted by an NMOS switch on pre, which is shifted to avdd in the integrator, and a half-size dummy on the opposite phase takes back the switch's charge when pre falls. The booster sink stays on the unfiltered ibn line, because a gate at ac ground costs the booster loop its margin (note on the gate-line filters).

| Device | Size | Role |
|---|---|---|
| xcgfeed | PMOS w=8u l=1u ng=4, gate ibp | 4 uA feed |
| xcgref | NMOS w=4.4u l=4u ng=4, diode | reference of the 1:1 mirror |
| xrcg | rhigh w=0.5u l=20u b=26 | 1.6 Mohm, 25 kHz with 4 pF |
| xccg1 to xccg4 | cap_cmim w=25.82u l=25.82u | 1 pF each on cggate |
| xshpre | level_shifter | pre to prehv and prehvb |
| xcgbypass | NMOS w=0.6u l=0.6u, gate prehv | shorts xrcg while pre is high |
| xcgdummy | NMOS w=0.3u l=0.6u, gate prehvb, both ends on cggate | half of the bypass |
| xcgsink | NMOS w=4.4u l=4u ng=4, gate cggate | Icg, 4 uA (3.8 uA at ff_hot) |

pre is a new port of correlating_integrator, after rst:

| Port order |
|---|
| avdd dvdd vss pd boost sense capa capb vrst vdump pha phb dmp rst pre ibn ibp |

cggate must be shielded from the phase and pre lines in the layout.

## Sink length

The sink's drain is held by its cascode near 0.35 V, so a longer sink costs headroom only once its saturation voltage approaches that. The floor of d was taken as the voltage at which the current out of d moves by 1% of Icg from its value at 0.8 V, from a dc sweep of d at ff_hot with avdd at 3.0 V (copy of the booster loop deck, schematic). The 0.1% point is given as well.

| Sink (4 fingers) | gm/I at ff_hot (1/V) | floor at 1% (V) | floor at 0.1% (V) |
|---|---|---|---|
| w=4.4u l=1u | not read | 0.41 | 0.66 |
| w=4.4u l=4u | 6.0 | 0.39 | 0.61 |
| w=4.4u l=6u | 5.0 | 0.42 | 0.65 |
| w=4.4u l=8u | 4.3 | 0.46 | 0.69 |
| w=2.2u l=4u | 4.4 | 0.47 | 0.70 |
| w=2.2u l=8u | 2.8 | 0.55 | 0.75 |

L = 4 um keeps the floor of the 1 um sink. L = 6 um gave 52.75 dB against 52.70 dB at tt in the noise bench, because the sink is no longer the main term (below), so it was not taken. The gm/I of about 4.5 /V that 54 dB would need from the sink alone puts the floor at 0.46 to 0.47 V, above the 0.45 V that d must be allowed to reach.

## Itemised noise

Window-weighted output noise of the input stage per device, from the noise bench's .noise (`signoff sim signoff/bollard_null.toml noise --corner tt --schematic`), each device's power density weighted by the correlation window as the bench's own estimate does. Only devices above 0.3% of the input stage are listed.

| Device | before, tt (mV) | after, tt (mV) | after, ff_hot (mV) |
|---|---|---|---|
| xnref, integrator's ibn diode | 2.18 | 1.08 | 1.32 |
| xintnb, bias block's ibn_int source | 1.65 | 0.89 | 1.13 |
| xib1, Ib1 | 0.69 | 0.68 | 0.79 |
| xcgsink, Icg sink | 1.00 | 0.60 | 0.70 |
| xmem, memory | 0.50 | 0.50 | 0.58 |
| xrfil, Ib1 filter resistor | 0.43 | 0.43 | 0.55 |
| xprefb, bias block's PMOS reference | 1.14 | 0.38 | 0.49 |
| xsw, diode-connect switch | 0.30 | 0.30 | 0.34 |
| xbsink, booster sink | 0.30 | 0.26 | 0.32 |
| xfeedb, bias block's feed | 0.71 | 0.24 | 0.31 |
| xboost, booster | 0.23 | 0.20 | 0.24 |
| xrcg, Icg filter resistor | | 0.14 | 0.19 |
| input stage | 3.40 | 1.92 | 2.36 |
| dynamic range (dB) | 48.8 | 52.7 | 51.2 |

"Before" is commit 5c6e642 and "after" commit b81885b, both on the schematic.

The filter removes the Icg sink's share of the ibn line, but not the booster sink's. The 1 uA unit diode xnref and its feed xintnb still give 53% of the input stage at tt, through the booster sink, which mirrors the line by 69, and whose current noise reaches the caps as booster input noise through pd's capacitance. In a copy of the bench with the booster sink's gate on a noiseless copy of ibn, the input stage fell only to 1.68 mV (53.5 dB at tt), because the booster sink's own noise and the booster's then rose to 1.0 and 0.7 mV: on the line, the booster sink's gate follows its drain through Cgd and part of its noise cancels. The plan's 55 dB at tt and 53.8 dB at ff_hot counted the whole ibn line as removed, so they are not reached, and the stretch row stays unmet at 52.7 dB (tt) and 51.2 dB (ff_hot).

## Checks on the schematic

Each figure is from `signoff sim signoff/bollard_null.toml BENCH --corner CORNER --schematic`, with the circuits of the Icg line as in b81885b and the block benches ending the amplifier and injector lines in diodes (fadb3e6).

| Bench | Corner | Figure | Commit |
|---|---|---|---|
| frame | tt | 493.28 mV, 0.509 mW | 03a1318 and 05849ef |
| residual | tt | 12.8 nA | fadb3e6 |
| booster_loop | tt, ss_cold, ff_hot | 82.0, 80.1, 82.7 degrees | fadb3e6 |
| sampling_loop | tt | 87.2 degrees | fadb3e6 |
| d_capacitance (core configuration) | tt | 3.96 fF | fadb3e6 |
| frontend | tt | runs, charge ratio 0.994, d between 0.68 and 0.87 V | fadb3e6 |
| startup | tt, ss_cold, ff_hot | 0.05, 2.11, 2.13 mV (note on the first frame) | b1b1a3f, b81885b and 05849ef, 206e1c2 |
| ambient | tt, ss_cold | 0.83 mV, 2.21 mV | 03a1318, 206e1c2 |
| noise | tt, ff_hot | 52.7, 51.2 dB | b81885b |

The commits after b81885b change only wire estimates and bench sources, and the estimates inside the OTA that 206e1c2 and 03a1318 still carried were later removed (note on the OTA's internal wire loads).
