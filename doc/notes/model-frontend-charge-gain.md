# Frontend charge above the beacon's

On the extracted core at tt the frontend puts about 1.4% more differential charge on caps A and B than the beacon delivers (500 nA in the lit half-periods of the model bench's frontend run), and cap B takes no lagging tail after the beacon turns off. A model with a first-order lag, charge sharing at d, the residual and a switch charge, but with a charge gain fixed at 1, cannot follow this. Fitted to the 2 uA sub-frame of that run, it needs a lag of -3.5 ns and still misses the cap voltages by 0.21 mV rms, where the reads are good to a few microvolts.

Cause: the extracted core itself, not the model. The same excess appeared in the frontend bench on the extracted core before the Icg gate-line filter came out of the integrator (the note Frame output at the level shifters' worst ratio), and what is left of it tracks the beacon.

Fix: the input stage carries a charge gain, fitted at each of the three ambient levels with the residual and the switch charge, while the lag and the switch-node capacitance are fitted once at 2 uA. The fit then leaves 33 to 39 uV rms at tt, the lag comes out at its floor of zero and the switch node at 9.8 fF. The model's frame at 2 uA and 250 nA is 2.2 mV below the transistor frame at tt.
