# Dynamic range estimate below the stretch row

The noise bench estimates the dynamic range at 5 uA ambient as 46.8 dB at tt, 48.0 dB at ss_cold and 45.6 dB at ff_hot, against the specification's stretch row of at least 54 dB. The figure is an estimate from .noise with the ambient shot noise and kT/C added analytically, because ngspice has no periodic noise analysis. The row is a stretch row and gates nothing.

| Output noise (uV rms) | tt | ss_cold | ff_hot |
|---|---|---|---|
| input stage, window-weighted .noise | 4360 | 3805 | 5031 |
| ambient shot noise, analytic | 1265 | 1151 | 1405 |
| kT/C of caps A and B and of Cf, analytic | 112 | 98 | 128 |
| amplifier in transfer, .noise | 242 | 213 | 279 |
| total | 4548 | 3982 | 5232 |
| dynamic range (dB) | 46.8 | 48.0 | 45.6 |

The input stage delivers 4.1 pA/rtHz into the caps at 1 MHz (input-referred, tt), against 1.26 pA/rtHz of shot noise from 5 uA. Most of it does not come from the devices that carry the signal but from the bias side: the unit reference diodes of the Icg mirror (xnref in integrator_front) and of the Ib1 mirror (xpref in ambient_compensator), and the bias_distribution sources that feed them (xintnb, xcmpb, xprefb, xfeedb). Their noise is multiplied by the mirror ratios (about 4 for Icg and 5 for Ib1) and lies in the window's main lobe around 1 MHz, where neither the correlation nor the memory's sampling removes it. The noise budget of the plan (about 1.2 mV of circuit noise) did not count these paths.

At tt the bias-side devices alone give 4.06 mV at the output. Taking them out of the per-device sum leaves 1.59 mV for the input stage and about 2.05 mV in total (53.8 dB), so the row cannot be met without also lowering the noise of the output devices (Icg sink, Ib1, memory). Filtering the mirror gate lines inside the blocks, with a corner well below 100 kHz, or larger reference devices at a lower mirror ratio would act on the dominant term. Neither has been tried, and the circuits are unchanged.
