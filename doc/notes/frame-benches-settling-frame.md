# Settling frames dropped from the gain and test-mode benches

The gain bench ran a settling frame at 250 nA ahead of its 0 and 500 nA frames, and the test-mode bench a settling frame ahead of its optical frames, because the first frame after power-up read 4 to 8 mV from the third. With most nref sinks cut to a sixteenth of the reference's gate (note on the first frame's bias tail) the startup bench reads the first frame 0.47 mV from the third at ss_cold and 0.46 mV at ff_hot, so both settling frames were dropped. It saves 12 us of transient in each of the gain bench's six runs and in each of the test-mode bench's ten samples, 192 us of transient in all, about a tenth of what the channel configuration simulates in CI.

On the extracted core (`signoff sim signoff/bollard_null.toml BENCH --corner CORNER`, tree of commit 456aace with the change, where the amplifier's and feed's sinks were still cut as well), the gain bench reads 1.9695 mV/nA at tt and 5 uA and 2.1774 and 2.1771 mV/nA at ff_hot and 0 and 5 uA, and its first (0 nA) frame lies 0.1 mV (tt) and 0.3 mV (ff_hot) from the steady-state zero-signal output, 0.06% of the 500 nA step at most. The test-mode bench's nominal run at tt reads a gain error of 1.91%.

The gain deck also went back from a 4 ns to a 5 ns step limit. At 5 ns the former deck had stopped at ff_hot with no ambient ("timestep too small" at node iref, at the compensate edge of its second frame). The run at ff_hot with no ambient above, at 5 ns, finished; the cause of the earlier stop was not isolated, and the circuits have changed since (the nref sinks, the filtered Icg line).
