# Gain bench stop at ff_hot

After the booster and its sink were widened, the sign-off's gain run at ff_hot with no ambient stopped with 'timestep too small' at 19.07 us (the compensate edge, cycle 17, of the bench's second frame), naming iref, the first free node of the netlist. The same run at 5 uA and the runs at tt and ss_cold finished. The note on timestep failures under gear explains why the named node says little about the cause.

Fix: the gain bench's step limit was lowered from 5 ns to 4 ns. At 4 ns and at 2.5 ns the ff_hot run with no ambient finishes and prints 2.1729 and 2.1730 mV/nA (`signoff sim signoff/bollard_null.toml gain --corner ff_hot --at iamb=0` on a copy of commit 35c134b with only the step changed). Which device the solver lost at 5 ns was not isolated.
