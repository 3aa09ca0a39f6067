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

| Drawn cell | Area |
|---|---|
| ambient_compensator | 2469.5 um2 |
| correlating_integrator | 16192 um2 |

The areas are the figures of `signoff run signoff/bollard_null_core.toml` in the CI run of
commit 52153df. d, the switch node, spans both cells and the wire that joins them, for which
circuits/channel.spice carries 1 fF. Its whole capacitance with every switch on it open,
from its ac admittance at 1 MHz in benches/d_capacitance.sp (`signoff sim
signoff/bollard_null_core.toml d_capacitance --corner CORNER` on commit 35c134b, extracted
cells), is 6.10 fF at tt, 6.08 fF at ss_cold and 6.24 fF at ff_hot, against the 6 fF that the
gain budget gave it. Of this, the extracted wiring of sense is 2.81 fF in the integrator and
0.15 fF in the compensator, and the rest is the devices on d and the joining wire.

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

## Model

model/ holds a real-number model of the channel in SystemVerilog, one module a file, under
the top module channel_model. It has no clock of its own. Each module acts on the edges of
the sequencer's controls and of the light, and integrates between them in simulation time, so
a testbench that drives channel_model from rtl/sequencer.sv runs it frame by frame. Its ports
are the sequencer's outputs by their names (valid aside), ambient and beacon (photocurrents
in A), light (the beacon is on) and outp, outn (V).

| Module | What it computes |
|---|---|
| photodiode_node | the current at pd: ambient, beacon while light is high, injector and Ib1 in, the memory out; M1 carries the rest |
| ambient_compensator | the memory's current: zero while pre is high, such that M1 carries exactly Icg while cmp is high, and the sampled value less the residual once cmp falls |
| input_stage | the current into d, a charge gain times the M1 current less Icg, bent by a curvature, through a first-order lag; M1 cuts off at zero current |
| correlating_integrator | caps A and B and the switch node d: integration on the joined cap plus Cd, with a conductance at d towards vdump; charge sharing as a phase switch joins d to a cap; the switch charge left on cap A as pha opens, and the changeover charge as phase a follows phase b; the reset levels; d held at vdump by dmp |
| sc_amplifier | in transfer, the charge of caps A and B on Cf through an OTA whose gain halves at a differential output of ota_swing, with its offset and input common mode; no difference outside transfer; output common mode vocm |
| test_injector | the leg code times the DAC unit, plus the 2 uA leg while amb is high |

Parameters are read at time 0 from the file named by the plusarg +model_params=PATH, one name
and one number a line in SI units, with # starting a comment line. A missing file or
parameter, a repeated name or any other line stops the simulation with $fatal. The model is
built with Verilator 5 and --timing. Icarus Verilog 13 does not compile its parameter reader,
which keeps the parameters in an associative array keyed by name.

| Parameter | Unit | Source |
|---|---|---|
| ib1, icg | A | design values, 5 and 4 uA; the memory cancels them, so they set only where M1 cuts off |
| lag | s | frontend run |
| charge_curvature | 1/A | frontend run; the charge gain is scaled by 1 plus this times the current |
| charge_gain_0, _1, _2 | 1, 1/A, 1/A^2 | frontend run, a parabola in the held ambient |
| residual_0, _1, _2 | A, 1, 1/A | frontend run, a parabola in the held ambient |
| switch_charge, changeover_charge | C | frontend run |
| switch_node, switch_node_conductance | F, S | frontend run (Cd and the conductance at d) |
| capacitor_a, capacitor_b | F | frontend run's calibration, plus the amplifier's own load from the amplifier run |
| reset_level_a, reset_level_b, vdump | V | frontend run, 2 uA sub-frame |
| avdd | V | the corner's analog supply |
| feedback | F | amplifier run (Cf) |
| ota_gain, ota_swing | 1, V | amplifier run |
| input_common_mode_0, _1 | V, 1 | amplifier run, the OTA's input common mode in transfer against the caps' mean voltage |
| amplifier_offset, vocm | V | amplifier run, output offset and output common mode |
| injector_unit, injector_ambient | A | injector run |

The command bench model (`make model CORNER=tt`) fits the parameters at each corner from three
block runs. They simulate the sign-off's own netlists, so the drawn cells are extracted.

- frontend: the compensator and the integrator, with the injector on pd (legs steered away)
  and the bias block. A lead-in sub-frame at 3.5 uA of ambient is followed by sub-frames at 2,
  0 and 5 uA. Each has ten periods: the first and the sixth are dark, and of the eight lit
  ones six carry 500 nA and two 250 nA, so that cap A swings nearly as far as at full scale.
  Known charges calibrate caps A and B. The curvature, the lag, Cd, the conductance at d and
  the two switch charges are fitted jointly over the three sub-frames, and each sub-frame has
  its own charge gain and residual.
- amplifier: the amplifier with the bias block, transferring known charges from 4 pF of the
  integrator's capacitor units, from 0 to 1.24 V of output and at -0.5 V with a raised common
  mode. The OTA's gain and swing come from its input difference against its output.
- injector: operating points at codes 0, 1, 8 and 15 and with the 2 uA leg.

A fit that leaves more than 0.5 mV rms on a frontend sub-frame's cap voltages, or more than
2 mV on an amplifier output, fails the bench. The bench then builds the model under Verilator
in its run folder, runs one transistor frame (benches/frame.sp) at the corner, and prints:

| Figure | Meaning |
|---|---|
| agreement_mv | distance between the model's frame output at 2 uA ambient and 250 nA beacon and the transistor frame's |
| grid_inl_pct | integral nonlinearity of the model over the ambient-by-signal grid, in % of the 1.0 V full scale |
| transistor_vout_mv, model_vout_mv | the two outputs that agreement_mv compares, both read up to the clock edge on which valid falls |
| transistor_still_mv | how far the transistor frame's output moves in the cycle after valid falls |
| frame_cpu_s, frontend_cpu_s, amplifier_cpu_s, injector_cpu_s | CPU time of each ngspice run |
| model_cpu_ms_per_frame | CPU time of the model bench over its 37 frames, a frame |

The grid is ambient 0 to 5 uA in steps of 1 uA by beacon 0 to 500 nA in steps of 100 nA. One
least-squares line of output against beacon current is fitted through all 36 points, so that
a gain or an offset that moves with ambient counts as nonlinearity. The INL is the largest
distance of any point from that line.

## Results

<!-- results: generated by `make results`; do not edit by hand -->
The channel's figures come from `build/signoff/bollard_null/spec/table.md`, the table that a whole `signoff run signoff/bollard_null.toml` writes at the corners tt, ss_cold and ff_hot (mismatch rows at tt). Every run holds the drawn core (ambient_compensator and correlating_integrator) as netlists extracted from its layout, and the other blocks as schematics with estimated wire loads, so each channel figure is of that mixed netlist. The sign-off's status column reads "on the schematic" for every row of a configuration of kind models. Worst is the worst figure over the row's corners and samples. Every row that is not met or not measured stands on signoff/pending with its reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential output, 2 uA ambient and 250 nA beacon, typical | at least 485, at most 515 | 501.31 | mV | tt | 501.31 | 501.31 | met on the schematic |
| differential output, 2 uA ambient and 250 nA beacon | at least 425, at most 575 | 557.73 | mV | ff_hot | 454.44 | 557.73 | met on the schematic |
| supply power, photocurrent excluded | at most 0.8 | 0.49818 | mW | tt | 0.49818 | 0.49818 | met on the schematic |
| signal gain, 0 to 500 nA, typical | at least 1.94, at most 2.06 | 1.9654 | mV/nA | tt iamb=5e-06 | 1.9654 | 1.9656 | met on the schematic |
| signal gain, 0 to 500 nA | at least 1.7, at most 2.3 | 1.7952 | mV/nA | ss_cold iamb=5e-06 | 1.7952 | 2.1729 | met on the schematic |
| output shift, ambient 0 to 5 uA at 250 nA beacon | at most 10 | 7.1025 | mV | ss_cold | 4.2627 | 7.1025 | met on the schematic |
| output shift, ambient 0 to 5 uA at 250 nA beacon, mismatch | at most 10 | 7.425 | mV | tt sample 4 | 5.8181 | 7.425 | met on the schematic |
| residual ambient current into the integrator at 5 uA ambient | at most 100 | 20.75 | nA | ff_hot | 10.098 | 20.75 | met on the schematic |
| integral nonlinearity at 1 uA ambient, share of full scale | at most 0.5 | 0.0089742 | % | tt | 0.0089742 | 0.0089742 | met on the schematic |
| OTA differential-loop phase margin, worst configuration | at least 60 | 70.035 | deg | ff_hot | 70.035 | 77.65 | met on the schematic |
| OTA common-mode-loop phase margin | at least 60 | 86.811 | deg | ff_hot | 86.811 | 106.46 | met on the schematic |
| input booster loop phase margin | at least 60 | 70.041 | deg | ss_cold | 70.041 | 71.382 | met on the schematic |
| ambient sampling loop phase margin | at least 60 | 88.103 | deg | ff_hot | 88.103 | 88.952 | met on the schematic |
| first frame after power-up against the third frame | at most 10 | 7.6538 | mV | ss_cold | 4.2511 | 7.6538 | met on the schematic |
| test-mode gain against optical-path gain, mismatch | at most 4 | 2.5657 | % | tt sample 9 | 1.605 | 2.5657 | met on the schematic |
| dynamic range at 5 uA ambient, estimate from .noise with analytic shot noise | at least 54 | 47.678 | dB | ff_hot | 47.678 | 49.904 | missed on the schematic (stretch) |
| model against transistors, 2 uA ambient and 250 nA beacon | at most 10 | 3.9559 | mV | ss_cold | 0.0225 | 3.9559 | met on the schematic |
| integral nonlinearity over the ambient-by-signal grid, model | at most 0.5 | 0.05688 | % | ff_hot | 0.02556 | 0.05688 | met on the schematic |
| sequencer self-checking bench around the model, failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| sequencer outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| sequencer routed with the stock flow, violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| sequencer setup slack, slow corner, 5 percent derate | at least 0 | 48.548 | ns | tt | 48.548 | 48.548 | met |
| sequencer hold slack, slow corner, 5 percent derate | at least 0 | 0.477 | ns | tt | 0.477 | 0.477 | met |
| sequencer setup slack, fast corner, 5 percent derate | at least 0 | 49.385 | ns | tt | 49.385 | 49.385 | met |
| sequencer hold slack, fast corner, 5 percent derate | at least 0 | 0.194 | ns | tt | 0.194 | 0.194 | met |

The drawn core's own rows come from `build/signoff/bollard_null_core/spec/table.md`, written by `signoff run signoff/bollard_null_core.toml`, on the extracted cells alone.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| residual ambient current into the integrator at 5 uA ambient, extracted core | at most 100 | 20.75 | nA | ff_hot | 10.098 | 20.75 | met |
| input booster loop phase margin, extracted integrator | at least 60 | 70.041 | deg | ss_cold | 70.041 | 71.382 | met |
<!-- end of results -->

## Simulation time

One whole-channel frame bench at tt (benches/frame.sp: a 1 us supply ramp, 5 us of reset and one
12 us frame, 18.35 us in all) took 2 minutes 23 seconds of CPU time on one core in `signoff sim
signoff/bollard_null.toml frame --corner tt` on commit 52153df, with the drawn core extracted,
while the machine ran other simulations. The whole CI run (.ci/run on a fresh clone of commit
7212686, with the sign-off of both configurations at every corner, 10 mismatch samples on two
rows and the planted faults) took 42 minutes 7 seconds of wall time on 8 cores and 272 minutes
of CPU time, with nothing else running, in the run that made the results table above. It ended
with exit 0: bollard_null SIGNOFF OPEN (its one failure, the hold-capacitor fault, is a listed
miss on signoff/pending) and bollard_null_core SIGNOFF PASS.

The model bench of that run, on the extracted core, at each corner:

| Corner | agreement_mv | grid_inl_pct | transistor frame, CPU s | block runs, CPU s | model, CPU ms a frame |
|---|---|---|---|---|---|
| tt | 2.7516 | 0.02624 | 150.4 | 146.5 | 0.1426 |
| ss_cold | 3.9559 | 0.02556 | 132.2 | 246.5 | 0.1411 |
| ff_hot | 0.0225 | 0.05688 | 135.1 | 126.7 | 0.1522 |

The block runs are the frontend, amplifier and injector simulations that set the model's
parameters. One model frame costs about a millionth of the CPU time of one transistor frame
(0.14 ms against 150 s at tt). The figures of the table above are the same in the CI run of
commit 29c0e91, whose CPU times were 114 to 129 s a transistor frame.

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
Icarus Verilog for the logic benches, Verilator 5 for the channel's model and the logic bench
around it, OpenROAD-flow-scripts for the sequencer's stock flow, Python 3 with numpy, scipy and
pytest for the measurements (bollard_null/), matplotlib for the datasheet's plots, and the
IHP SG13G2 PDK under $PDK_ROOT.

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
