# Timestep failures under gear integration

Three whole-channel runs of the sign-off still stopped with "timestep too small, trouble with node iref" after the bias start-up was changed (see the note on the reference node): the ff_hot frame and start-up runs at 1.435 us, just after the supply ramp, and mismatch sample 2 of the ambient bench at 24.05 us.

What was run: the ff_hot frame deck cut to its first 3 us, 50 times, with the supply ramp lengthened by 0.37 ps from one run to the next. Under the sign-off's options of the time (method=gear, reltol 1e-3) 8 of the 50 stopped, all at 1.43503 us, from states that agree to a few tenths of a millivolt with runs that went on. There, the integrator's common-gate device turns on during start-up and its drain moves by 0.3 V in one 4.5 ns step. Every retry at a shorter step failed as well, down to 6e-21 s. The same 8 runs stopped with itl4 raised to 50. A trial with trtol 3 gave the same 8 as well, but it changed nothing: ngspice sets trtol to the xtrtol of 7 whenever XSPICE devices are present. Removing the kit buffer on the clock input made all 50 runs finish; its edge at 1.425 us sets the run of step sizes that leads to the failing step. iref is named because it is the first free node in the netlist's order, not because the fault is there: an operating point of the channel that fails ends with every free node at nan.

Fix: the trapezoidal method. With method=trap all 50 runs finished, in 4% less CPU time; reltol 1e-4 (0 of 50, 2.4 times the CPU time) and a 2.5 ns step limit (0 of 50, 1.23 times) also carried them. Under trap, the three runs that had stopped all finish: the ff_hot frame reads 542.38 mV, and ambient sample 2 runs its 30 us in 3.5 minutes of one core. The tt frame reads 491.05 mV against 491.27 mV under gear, and takes 1 minute 51 seconds of one core against 2 minutes 0 seconds under gear, both from `signoff sim` on this machine. The 5 ns step limit of the frame benches, set against the earlier failures, was kept and has not been retried at 10 ns under trap. The sign-off's [spice] options are now method=trap, reltol 1e-3 and xtrtol 7.

Why gear's retries fail at every step size was not found.

A trial that appended method=trap or reltol=1e-4 to the end of the option line, behind the method=gear and reltol=1e-3 already there, gave the same 8 failures and the same run time as no change at all: ngspice keeps the first of two values of one option, so such a trial changes nothing. Options are changed in place here.
