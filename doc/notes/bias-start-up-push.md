# Timestep failures at the reference node

Whole-channel runs stopped at random times with "timestep too small, trouble with node iref", in the supply ramp and in steady state alike, and at every corner and sample. The cause was the first start-up circuit of the bias block, an NMOS follower from avdd into iref that charged the reference lines while nref was low. Although it was off in steady state, the run that failed at 19.2 us went through with that device removed and nothing else changed, while rshunt, a larger iref capacitance and the default trtol did not help (reltol 1e-4 also went through, at 2.5 times the run time). The follower was removed. The start-up now only pulls pgate down until vrst passes an NMOS threshold, and four of the mirror sinks were cut to a quarter of xrefb's gate, so the reference lines charge in about 3 us from the 1 uA alone. vocm is within 15 mV of its final value 5 us after the supply ramp at tt, ss_cold and ff_hot.

With the follower gone, a few runs still stopped the same way, at times that stayed put when the solver (KLU), pivoting or the voltage and current tolerances changed, for example 7.19 us in one test-mode mismatch sample and 3.45 us in the tt ambient run. A step limit of 5 ns (tran step 5 ns instead of 10 ns) carried all three cases that were tried through, for 10 to 20% more run time, so every frame bench now uses it. reltol 1e-4 also carried the ambient case through but doubles the run time.
