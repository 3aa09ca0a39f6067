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
shorter than three cycles, carries no result.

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
to 183 only. pre is high only while rst_n is low. Under test, legs 0 to 3 follow pha with the
bits of code, and the 2 uA leg is on for the whole frame.

## Results

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure stands on the pending list, signoff/pending, which CI prints. The configuration
signoff/bollard_null.toml includes the locked limits signoff/bollard_null.limits.toml.

Run the main job, one frame at 2 uA ambient and 250 nA beacon at the typical corner, which
prints the differential output (frame1_vout_mv and vout_mv) and the power:

    make frame

Run the tests (the sequencer's self-checking bench and the measurement tests):

    make test

`make sim BENCH=residual CORNER=ss_cold` runs any bench at one corner, and `make signoff` runs
the whole sign-off. CI (.ci/run) installs what it uses, builds from source, runs `make test`
and then `signoff run signoff/bollard_null.toml`.

Tools: ngspice 45 with d_cosim and Icarus Verilog for the sequencer in the transistor runs,
Icarus Verilog for the logic benches, Python 3 with numpy, scipy and pytest for the
measurements (bollard_null/), and the IHP SG13G2 PDK under $PDK_ROOT.

## Documents

- doc/design_review.rst: the review of the plan, its findings and what covers each.
- doc/notes/: design failures met on the way, each with its cause and fix.
