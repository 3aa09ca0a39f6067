# Frontend charge above the beacon's

On the extracted core the frontend puts more differential charge on caps A and B in a lit period than the beacon delivers, about 1.5% at tt with 500 nA. A model with a first-order lag, charge sharing at d, the residual and a switch charge, but with a charge gain fixed at 1, cannot follow this. Fitted to the 2 uA sub-frame of the model bench's frontend run with four lit periods, it needs a lag of -3.5 ns and still misses the cap voltages by 0.21 mV rms, where the reads are good to a few microvolts.

The first fix, a charge gain fitted in each sub-frame, followed the run but not the channel. With a quadratic term fitted from lit periods of 250 and 500 nA, the charge gain at ff_hot came out at 1.049 with a curvature of -5.8e4 per ampere, the model's grid INL rose to 0.46%, and its zero-signal output was 1.8 mV. The transistor linearity bench at ff_hot (1 uA ambient, 0 to 500 nA) gave an INL of 0.055% and 18.2 mV at zero signal, so the excess was not a gain at all.

Cause: a fixed charge lands on cap A at each changeover from phase b to phase a, whatever the beacon. The first period of a frame follows the dump and has no such changeover, and the frontend run's only dark period was that first one, so the fit could only place the charge on the lit periods, as gain.

Fix: the frontend run has a second dark period between lit ones, and the model leaves a changeover charge on cap A each time phase a follows phase b. It comes out at 3.2 to 3.8 fC over the three corners, the charge gain at 0.999 to 1.002 and the curvature below 0.1% at 500 nA. The grid INL at ff_hot is then 0.055%, and the model's zero-signal output 14.8 mV.
