# OTA held at avdd in reset

In reset the OTA is in unity feedback, so if both outputs reach avdd its inputs follow them, the PMOS input pair cuts off and the NMOS drivers lose their gate drive. The CMFB can then only turn the PMOS sources off, and the 1 uA output sinks walk the outputs down at about 0.1 V/us at tt. The operating point found this state at every corner with cmc left free. In the whole channel the outputs sat near 2.66 V after power-up and took most of the first frame to come down, so the first frame was wrong. The amplifier testbench had hidden the state with .ic on cmc and both outputs.

## Fix

A pair of PMOS spill devices (xspp, xspn) runs from the tail node to the two first-stage outputs, with their gates on tref and their bodies on the tail. In reset at ss_cold, the worst case, the spill devices see 0.33 V of source-gate voltage against 0.93 V on the tref diode, and at tt and ff_hot their gates sit above the tail, so they are off in normal operation and the loop does not see them. Once both inputs rise toward avdd, the tail current moves from the input pair into the spill devices. It goes to both first-stage outputs equally, so the drivers stay biased and pull the outputs down, and the input pair takes over again as the inputs fall. The first stage therefore never loses its current and the state at avdd no longer exists as a working point of the OTA. The output sinks are kept because the source sizing counts them.

The amplifier testbench now ramps every supply from zero in 1 us, starts the bench frames 7 us later and has no initial conditions. The OTA loop testbench needs none either, because its loop cases set cmc from the output common mode through the 1 TH inductors and its whole-block instance holds both refresh phases on.

## Results

Schematic, with the spill devices. The start-up figures are the output common mode less vocm in reset, counted from the end of the supply ramp, with the refreshes running in the bench frame pattern (paused from 2.81 to 3.5 us of each 3.5 us pattern). The final value is taken 6 us after the ramp.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota_loops pm_differential_deg | 74.7 | 78.4 | 70.5 |
| ota_loops pm_common_mode_deg | 99.1 | 106.1 | 87.2 |
| ota_loops ota_gain_db | 83.0 | 84.7 | 80.2 |
| ota_loops ota_supply_ua | 56.7 | 56.3 | 57.2 |
| ota_loops cm_trim_ua | -0.61 | 0.15 | -1.16 |
| amplifier gain | 2.0096 | 2.0090 | 2.0102 |
| amplifier supply_ua | 59.8 | 58.5 | 61.2 |
| amplifier vout_cm_0_v | 1.490 | 1.538 | 1.442 |
| amplifier startup_cm_error_2us_mv | 146.6 | 129.2 | 149.2 |
| amplifier startup_cm_error_4us_mv | 28.6 | 26.5 | 20.0 |
| amplifier startup_cm_error_5us_mv | 5.1 | 6.0 | -6.0 |
| amplifier startup_cm_error_final_mv | -0.10 | 1.67 | -11.6 |

The differential output stays below 1e-6 mV through start-up at every corner. At tt the spill devices cost 4 degrees of common-mode margin and nothing in gain or supply current. With cmc left free, the operating point still puts the outputs near avdd, because cmc then sits at a level set only by leakage and holds the sources hard on. The first stage and the drivers now conduct there, and the transient leaves that point as soon as the refreshes lift cmc.

## Open item

The output common mode does not reach vocm within 0.5 mV inside 5 us of the ramp's end. After the stuck state is removed, the rest of the settling is set by the switched-capacitor CMFB. Each refresh removes only about a quarter of the sense-capacitor error, because the source gates load cmc and cf2 is high for 62.5 ns, which is shorter than the common-mode loop needs to settle. The kick that each cf1 phase gives to the ibp diode is not fully recovered at its falling edge, and vocm from the bias block is itself still settling for several microseconds. Doubling the refresh capacitors to 200 fF gave almost no gain in a trial at tt. A faster common-mode start-up needs a stiffer vcmb source or a longer refresh phase, and it is not built.
