# Timestep failures at the reference node

Whole-channel runs stopped at random times with "timestep too small, trouble with node iref", in the supply ramp and in steady state alike, and at every corner and sample. The cause was the first start-up circuit of the bias block, an NMOS follower from avdd into iref that charged the reference lines while nref was low. Although it was off in steady state, the run that failed at 19.2 us went through with that device removed and nothing else changed, while rshunt, a larger iref capacitance and the default trtol did not help (reltol 1e-4 also went through, at 2.5 times the run time). The follower was removed. The start-up now only pulls pgate down until vrst passes an NMOS threshold, and four of the mirror sinks were cut to a quarter of xrefb's gate, so the reference lines charge in about 3 us from the 1 uA alone. vocm is within 15 mV of its final value 5 us after the supply ramp at tt, ss_cold and ff_hot.

With the follower gone, a few runs still stopped the same way, at times that stayed put when the solver (KLU), pivoting or the voltage and current tolerances changed, for example 7.19 us in one test-mode mismatch sample and 3.45 us in the tt ambient run. How those options were set was not recorded; an option added behind one already on the line changes nothing in ngspice, so these trials may not have changed the run at all. A step limit of 5 ns (tran step 5 ns instead of 10 ns) carried all three cases that were tried through, for 10 to 20% more run time, so every frame bench now uses it. reltol 1e-4 also carried the ambient case through but doubles the run time. With the 5 ns limit the whole sign-off still lost three runs the same way: the ff_hot frame and start-up runs at 1.435 us, in the supply ramp, and ambient mismatch sample 2 at 24.05 us. A rerun of the ff_hot frame that only started saving at 1.3 us went through, so the failure moves with any change of step history. The trapezoidal method carried those three runs through; see the note on timestep failures under gear integration.
