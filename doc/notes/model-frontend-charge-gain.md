# Frontend charge above the beacon's

On the extracted core at tt the frontend puts about 1.5% more differential charge on caps A and B than the beacon delivers in the lit half-periods of the model bench's frontend run. A model with a first-order lag, charge sharing at d, the residual and a switch charge, but with a charge gain fixed at 1, cannot follow this. Fitted to the 2 uA sub-frame of the run with four lit periods, it needs a lag of -3.5 ns and still misses the cap voltages by 0.21 mV rms, where the reads are good to a few microvolts.

Cause: the extracted core itself, not the model. The same excess appeared in the frontend bench on the extracted core before the Icg gate-line filter came out of the integrator (the note Frame output at the level shifters' worst ratio), and what is left of it tracks the beacon.

Fix: the input stage carries a charge gain, fitted at each of the three ambient levels with the residual. It comes out between 1.014 and 1.019 at the three corners.
