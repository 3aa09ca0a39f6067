# Amplifier bench at the sf crossings

The amplifier bench stops at both sf crossings (-20 C, 3.6 V, 1.08 V and 85 C, 3.0 V, 1.08 V) with 'timestep too small' at 3.875 us on the branch of vvb, the source that precharges cap B in the bench. It runs at every other crossing. sc_amplifier is simulated from its schematic in this bench, so the drawn core plays no part. The stop comes after the 1 us supply ramp and before the first bench frame at 7 us, while the amplifier starts up in reset.

Cause: not found. Fix: none yet. The sc_amplifier's loops (ota_loops) keep at least 71.8 degrees of differential margin at both sf crossings, so these margins do not explain the stop, and the case stays listed.

Fix, found later: va and vb drove the precharge switches as ideal sources with no resistance, unlike every other source of the bench. With 1 kohm in series with each (4 ns against 4 pF) the bench runs at both sf crossings and prints the same gain at tt. Which device the solver lost at the cf2 edge at 3.875 us was not isolated.
