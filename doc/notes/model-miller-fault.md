# Miller-capacitor fault and the amplifier guard

The planted fault tests/faults/miller_capacitor_digits.patch enters the OTA's Miller capacitors as 72 um squares (about 7.8 pF each against 1.1 pF), so the amplifier has not settled when the frame bench reads it and its output falls short most at full scale. The fault entry of signoff/bollard_null.toml expects it to fail the row model_inl.

The amplifier fit now holds each transfer to the model's own equation (model/sc_amplifier.sv with the fitted Cf, OTA gain and swing, offset and input common mode). Before, it held the transfer only to charge conservation with the OTA's measured input difference, which an amplifier that has not settled still obeys. With the fault the model's equation misses the transfer by 8.76 mV. At first the fit stopped the bench at a 2 mV misfit, which left model_agreement and model_inl unmeasured rather than failed, and a bench that stops is no catch of a fault. The misfit is now printed as amplifier_misfit_mv and judged by the project's own row model_amplifier_fit (at most 2 mV), so the bench goes on and the faulted run fails both that row and model_inl on their own figures. Charge conservation stays a check inside the fit, within 2 mV, because a miss there means the bench's own reads are wrong.

Both runs are `signoff sim signoff/bollard_null.toml model --corner tt` on commit e9c8d84 with the drawn core extracted, the faulted one in a clone with the patch applied by `git apply`. The faulted figures below the amplifier's were computed from that run's own block and frame simulations with the guard lifted, by the bench's functions and the same Verilator build. The same computation on the unfaulted run gives its printed figures exactly.

| Figure | Unfaulted | Faulted |
|---|---|---|
| amplifier transfer against the model's equation (mV) | 0.0072 | 8.76 |
| amplifier transfer against charge conservation (mV) | 0.0073 | 0.82 |
| fitted OTA gain | 14505 | 26.6 |
| fitted OTA swing (V) | 8.12 | 0.738 |
| fitted Cf (pF) | 2.0006 | 2.0090 |
| transistor frame in steady state (mV) | 493.22 | 422.03 |
| model frame (mV) | 490.59 | 425.43 |
| agreement_mv, steady-state frame | 2.6309 | 3.3971 |
| first_frame_gap_mv | 2.3836 | 3.5645 |
| grid_inl_pct | 0.05518 | 1.797 |

The faulted run fails model_inl (1.797% against 0.5%) and model_amplifier_fit (8.76 mV against 2 mV), and agreement stays within its 10 mV limit.

With the misfit as a row, `signoff sim signoff/bollard_null.toml model --corner tt` on commit 3e68101 (drawn core extracted) gave model_amplifier_fit 0.0072 mV, model_inl 0.05518% and model_agreement 2.6309 mV, all met. The same run in a clone with the patch applied gave 8.7586 mV, 1.797% and 3.3971 mV, so model_inl and model_amplifier_fit both missed and the bench printed every figure.
