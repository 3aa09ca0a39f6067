# bollard-null

bollard-null is an ambient-rejecting synchronous photoreceiver channel, hard IP for an infrared
optical-wireless link on IHP SG13G2. It detects a weak on-off-keyed beacon (0 to 500 nA,
1 MHz) under 0 to 5 uA of ambient photocurrent and delivers 2.0 mV/nA as a differential voltage
into a 1 pF sampler load, 1.0 V at full scale.

Ambient is removed twice. A cascoded sg13_hv NMOS current memory samples the photodiode current
during the transmitter's dark slot and sinks it at the photodiode node for the rest of the
frame. What is left is integrated by beacon phase onto two 4 pF capacitors, whose difference a
gain-of-2 switched-capacitor amplifier delivers at the end of the frame.

```
  photodiode (pd, 1 pF)      test_injector (4-bit DAC + 2 uA leg)
        |                          |
  pd ---+--------------------------+---------------------------------+
        |                          |                                 |
  ambient_compensator        correlating_integrator                  |
  memory, hold, Ib1          booster, M1, M2, Icg on d --------------+-- sense
                             d --pha--> cap A 4 pF --+
                             d --phb--> cap B 4 pF --+--> sc_amplifier --> outp, outn
                             d --dmp--> vdump            (Cf 2 pF, OTA, SC CMFB)
  bias_distribution (iref 1 uA)          sequencer (RTL, 16 MHz) --> control lines
```

## Blocks

| Block | File | Contents |
|---|---|---|
| bias_distribution | circuits/bias_distribution.spice | cascode mirrors from iref, vrst, vdump, vpre, vocm, vpdr |
| ambient_compensator | circuits/ambient_compensator.spice | current memory with cascode, 1 pF hold, diode-connect switch with half-size dummy, Ib1 |
| correlating_integrator | circuits/correlating_integrator.spice | booster, common-gate M1, cascode M2, Icg sink, phase and reset switches, caps A and B |
| sc_amplifier | circuits/sc_amplifier.spice, circuits/ota.spice | transfer and reset switches, 2 x 2 pF Cf, two-stage Miller OTA, SC CMFB |
| test_injector | circuits/test_injector.spice | 31.25 nA unit PMOS DAC, 2 uA ambient leg, steered between pd and vpdr |
| level_shifter | circuits/level_shifter.spice | dvdd to avdd shifter used inside every block with switches |
| bollard_null_analog | circuits/channel.spice | the analog top cell |
| sequencer | rtl/sequencer.sv | 192-cycle frame counter and decode |

ambient_compensator and correlating_integrator are drawn. Each has a klayout.db script in
layout/ that places the kit's PCells one at a time and draws every wire; `make gds` writes
build/gds/CELL.gds, and `make pictures` writes the pictures doc/ambient_compensator.png and
doc/correlating_integrator.png from it. Caps A and B form a common-centroid array of 1 pF units
(A B B A over B A A B) with the pha and phb gates and their shifters mirrored about its axis.
The hold capacitor sits beside the diode-connect switch and its dummy, and hold is labelled
in the layout. Both cells pass the kit's DRC and match their schematics in LVS; every channel
row runs with their extracted netlists.

## Pins

| Pin | Direction | Description |
|---|---|---|
| avdd | supply | 3.0 to 3.6 V analog supply |
| dvdd | supply | 1.08 to 1.32 V logic supply |
| vss | supply | ground |
| pd | analog in | photodiode anode; the cathode is on its own supply |
| iref | analog in | 1 uA reference current, sourced into the pin |
| clk | in | 16 MHz clock |
| rst_n | in | active-low reset; frame 0 starts on the first rising clock edge after release |
| test | in | production test: the injector replaces the light |
| code[3:0] | in | injector code under test, 31.25 nA a step |
| outp, outn | analog out | differential output, 2.0 mV/nA, valid while valid is high |
| valid | out | high in cycles 188 to 190; the output is still through cycle 191 |

A sampler should hold on the falling edge of valid. A valid pulse that rst_n ends, or one
shorter than three cycles, carries no result. rst_n must be held low for 5 us after the supplies
are up, while the bias lines charge from iref; every frame bench runs that way, and shorter holds
were not simulated.

## Frame

The sequencer counts 192 cycles of the 16 MHz clock a frame (12 us). Every output is registered.

| Window | Cycles | Switches on |
|---|---|---|
| reset | 0 to 15 | rst (caps to vrst) in 1 to 15, dmp, OTA reset |
| compensate | 16 to 38 | cmp in 17 to 38 (cycle 16 is idle on d), OTA reset |
| hold | 39 | none on d |
| settle | 40 to 47 | dmp, OTA reset |
| integrate | 48 to 175 | pha in 48+16k to 55+16k, phb in 56+16k to 63+16k, k = 0 to 7; OTA reset |
| transfer | 176 to 191 | dmp, xfr in 177 to 191, valid in 188 to 190 |

cf1 and cf2 refresh the common-mode feedback one cycle in four, two cycles apart, in cycles 0
to 183 only. While rst_n is low, pre, rst and dmp are high and every other control is low, so
the memory starts off and caps A and B start at vrst. Under test, legs 0 to 3 follow pha with the
bits of code, and the 2 uA leg is on for the whole frame.

## Results

<!-- results: generated by `make results`; do not edit by hand -->
Every figure below comes from `build/signoff/bollard_null/spec/table.md`, the table that a whole `signoff run signoff/bollard_null.toml` writes, on schematic netlists with estimated wire loads at the corners tt, ss_cold and ff_hot (mismatch rows at tt). Worst is the worst figure over the row's corners and samples. Every row that is not met or not measured stands on signoff/pending with its reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential output, 2 uA ambient and 250 nA beacon, typical | at least 485, at most 515 | 491.05 | mV | tt | 491.05 | 491.05 | met on the schematic |
| differential output, 2 uA ambient and 250 nA beacon | at least 425, at most 575 | 448.58 | mV | ss_cold | 448.58 | 542.38 | met on the schematic |
| supply power, photocurrent excluded | at most 0.8 | 0.38969 | mW | tt | 0.38969 | 0.38969 | met on the schematic |
| signal gain, 0 to 500 nA, typical | at least 1.94, at most 2.06 | 1.9654 | mV/nA | tt iamb=0 | 1.9654 | 1.9655 | met on the schematic |
| signal gain, 0 to 500 nA | at least 1.7, at most 2.3 | 1.7944 | mV/nA | ss_cold iamb=0 | 1.7944 | 2.1747 | met on the schematic |
| output shift, ambient 0 to 5 uA at 250 nA beacon | at most 10 | 0.53964 | mV | ff_hot | 0.20889 | 0.53964 | met on the schematic |
| output shift, ambient 0 to 5 uA at 250 nA beacon, mismatch | at most 10 | 0.39468 | mV | tt sample 1 | 0.1033 | 0.39468 | met on the schematic |
| residual ambient current into the integrator at 5 uA ambient | at most 100 | 27.957 | nA | ff_hot | 18.869 | 27.957 | met on the schematic |
| integral nonlinearity at 1 uA ambient, share of full scale | at most 0.5 | 0.020701 | % | tt | 0.020701 | 0.020701 | met on the schematic |
| OTA differential-loop phase margin, worst configuration | at least 60 | 70.035 | deg | ff_hot | 70.035 | 77.65 | met on the schematic |
| OTA common-mode-loop phase margin | at least 60 | 86.811 | deg | ff_hot | 86.811 | 105.79 | met on the schematic |
| input booster loop phase margin | at least 60 | 67.148 | deg | ss_cold | 67.148 | 70.391 | met on the schematic |
| ambient sampling loop phase margin | at least 60 | 88.366 | deg | ff_hot | 88.366 | 89.045 | met on the schematic |
| first frame after power-up against the third frame | at most 10 | 0.24662 | mV | ff_hot | 0.0013315 | 0.24662 | met on the schematic |
| test-mode gain against optical-path gain, mismatch | at most 4 | 2.8846 | % | tt sample 8 | 1.3033 | 2.8846 | met on the schematic |
| dynamic range at 5 uA ambient, estimate from .noise with analytic shot noise | at least 54 | 45.762 | dB | ff_hot | 45.762 | 48.153 | missed on the schematic (stretch) |
| model against transistors, 2 uA ambient and 250 nA beacon | at most 10 |  | mV |  |  |  | not measured |
| integral nonlinearity over the ambient-by-signal grid, model | at most 0.5 |  | % |  |  |  | not measured |
| sequencer self-checking bench around the model, failures | at most 0 |  |  |  |  |  | not measured |
| sequencer outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| sequencer routed with the stock flow, violations | at most 0 |  |  |  |  |  | not measured |
| sequencer setup slack, slow corner, 5 percent derate | at least 0 |  | ns |  |  |  | not measured |
| sequencer hold slack, slow corner, 5 percent derate | at least 0 |  | ns |  |  |  | not measured |
| sequencer setup slack, fast corner, 5 percent derate | at least 0 |  | ns |  |  |  | not measured |
| sequencer hold slack, fast corner, 5 percent derate | at least 0 |  | ns |  |  |  | not measured |
<!-- end of results -->

## Simulation time

One whole-channel frame bench at tt (benches/frame.sp: a 1 us supply ramp, 5 us of reset and one
12 us frame, 18.35 us in all) took 1 minute 51 seconds of one core in `signoff sim
signoff/bollard_null.toml frame --corner tt`, on the schematic. The whole CI run (.ci/run on a
fresh clone, with the sign-off at every corner, 10 mismatch samples on two rows and the planted
faults) took 27 minutes 43 seconds of wall time on 8 cores, and 190 minutes of CPU time, in the
run that made the results table above.

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure stands on the pending list, signoff/pending, which CI prints. The configuration
signoff/bollard_null.toml includes the locked limits signoff/bollard_null.limits.toml.

Run the main job, one frame at 2 uA ambient and 250 nA beacon at the typical corner, which
prints the differential output (frame1_vout_mv and vout_mv) and the power:

    make frame

Draw the core and check it alone (DRC, LVS, extraction, and the residual and booster rows
on the extracted cells):

    make gds
    signoff run signoff/bollard_null_core.toml

Run the tests (the sequencer's self-checking bench and the measurement tests):

    make test

`make sim BENCH=residual CORNER=ss_cold` runs any bench at one corner, and `make signoff` runs
the whole sign-off. CI (.ci/run) installs what it uses, builds from source, runs `make test`
and then `signoff run` on signoff/bollard_null.toml and, beside it, on
signoff/bollard_null_core.toml.

After a whole run of both configurations, `make datasheet` writes doc/datasheet.md and its
plots from build/. `BUILD=path` reads another run's build folder, and `MODEL_RUNS` and
`MISMATCH_RUNS` name the model's and the mismatch sets' run folders where they are not in it.
It stops with the missing or unreadable path rather than leave a figure out.

Tools: KLayout for the layout scripts and the kit's DRC, Magic and Netgen for extraction
and LVS (run by the sign-off), ngspice 45 with d_cosim and Icarus Verilog for the sequencer in the transistor runs,
Icarus Verilog for the logic benches, Python 3 with numpy, scipy and pytest for the
measurements (bollard_null/), matplotlib for the datasheet's plots, and the IHP SG13G2 PDK
under $PDK_ROOT.

## Documents

- doc/design_review.rst: the review of the plan, its findings and what covers each.
- doc/notes/: design failures met on the way, each with its cause and fix.
- doc/crossings.md: each block's shortest benches at the crossings of the supply, temperature
  and process ranges, from `make crossings` (generated; runs outside CI).
- doc/mismatch.md: fixed-seed mismatch samples beyond CI's ten, from `make mismatch`
  (generated; runs outside CI).
- doc/ambient_compensator.png, doc/correlating_integrator.png: the drawn cells, from
  `make pictures`.
- doc/datasheet.md and doc/datasheet_*.png: the datasheet, from `make datasheet` (generated
  from the runs of a whole sign-off of both configurations, the model's runs at tt, ss_cold and
  ff_hot, and the mismatch sets of `make mismatch`).
