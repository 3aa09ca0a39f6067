# First frame limited by the bias block's settling

The Ib1 bypass (xbypass) now has a half-size dummy (xbypassdummy, w=0.3u l=0.5u) with both ends on ibpf and its gate on prehv, and the bypass was widened to w=0.6u so that the dummy can be exactly half. The Icg bypass has the same pair. On the schematic the fall of pre moves neither filtered line by more than 0.1 mV. The lines are still not within 0.6 mV of their final values when pre falls, and the first frame at ss_cold misses the 1 mV budget against the third.

The filtered lines were read from a copy of the startup deck that also saves them (ibpf in the compensator, cggate and cgref in the integrator, ibp_cmp in the channel), run with `signoff sim ... --schematic` on commit b81885b. The same lines, and the bias block's own nodes, were then read at every corner from a short deck with only the bias block, the compensator and the integrator on the supply ramp, since it takes seconds and gives the same values. Errors are against the value at 30 us.

| Corner | ibpf at the fall of pre (mV) | ibp_cmp diode (mV) | cggate (mV) | nref (mV) | first frame less third (mV) |
|---|---|---|---|---|---|
| tt | +3.6 | +3.6 | -2.9 | -3.4 | 0.05 |
| ss_cold | +3.7 | +3.5 | -2.6 | -3.2 | 2.11 |
| ff_hot | +4.4 | +4.4 | -3.7 | -4.3 | 2.13 |

The filters are not the cause. Each filtered line follows its own diode to within 0.2 mV through the bypass, and the diodes themselves are still 3 to 4 mV from final, because nref is. The nref line carries about 2.8 pF of long mirror gates from the 1 uA reference, and settles with a time constant of about 0.7 us after the reference lines have charged, so it is still 3 to 4 mV short 5 us after the supply ramp at every corner. An unfiltered line follows that tail within a microsecond, which is why the first frame read 0.25 mV before the filters. A filtered line keeps the shortfall and releases it through the first frame with 1.6 us (Ib1) and 6.4 us (Icg).

The first frame reads 2.1 mV from the third at ss_cold and at ff_hot, and 0.05 mV at tt, where the Ib1 and Icg drifts nearly cancel (startup row limit 10 mV, met at all three). The ambient bench, whose 0 uA frame is the first after power-up, reads a shift of 2.21 mV at ss_cold (1.65 to 2.80 mV over its 10 mismatch samples) and 0.83 mV at tt, against an aim of 2 mV. The tt and ff_hot startup figures and the ambient figures come from `signoff sim signoff/bollard_null.toml startup` and `ambient` with `--schematic`, on commits b1b1a3f to 03a1318, which add only wire estimates to b81885b.

A repair must make nref settle at least 1.5 us earlier, for example by shrinking the gate area on nref at equal W/L (xrefb, xinjb and xpdrb hold most of it) or by a start-up path that does not act on iref. In the short deck at ss_cold, xrefb and xinjb at w=2u l=20u (a quarter of their area) left ibpf 0.88 mV and cggate 0.60 mV from final when pre falls. That change was not kept, because the two devices set the test-mode gain and the mismatch run of the test_mode bench, which it would loosen, was not repeated. The follower into iref was removed earlier because of timestep failures (note on the bias start-up push).

Fix: the sinks on nref into the compensator, the integrator and vpdr (xcmpb, xintb and xpdrb) were cut to a sixteenth of xrefb's gate area at their old currents (w=1.05u l=10u, and w=3.68u l=10u for xpdrb), and xrefb and xinjb kept their size for the test-mode gain. The width was set in the short deck at ss_cold so that every bias line ends within 8 mV of its old value (w=1.0u and w=1.1u land on either side). The amplifier's sink (xampb) and the feed of the PMOS reference (xfeedb) were cut as well at first, which brought the short deck at ss_cold to 0.7 mV on ibpf and 0.5 mV on cggate when pre falls and the first frame to 0.16 mV (ss_cold) and 0.13 mV (ff_hot) from the third. With that change the OTA loop testbench lost its operating point at tt (a failed solve whose transient fallback ended in "timestep too small", which voids the run), as it did with w=1.0u and w=1.1u and with other solver settings, so those two sinks went back to the quarter gate. The nref line then carries about three quarters of its former gate area. The startup bench reads the first frame 0.47 mV from the third at ss_cold and 0.46 mV at ff_hot on the extracted core (`signoff sim signoff/bollard_null.toml startup --corner CORNER`, tree of commit a2fa006 with the amplifier's and feed's sinks at the quarter gate), within the 1 mV budget. The filtered lines themselves were not read in that run.
