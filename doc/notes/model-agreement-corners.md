# Model against the transistor frame at the corners

Before the changeover charge (the note Frontend charge above the beacon's), the model read 550.0 mV at ff_hot against 555.3 mV for the transistor frame, 5.3 mV apart. That frame is the first after power-up. The startup bench at ff_hot on the extracted core gives 555.3, 559.65 and 559.6 mV for its three frames, so in steady state the model was 9.6 mV short, close to the 10 mV limit.

Two other causes were ruled out on the way. The first frame's residual at ff_hot rises from about 35 to 58 nA over the integrate window, against 8 nA in the steady-state frontend run, but the steady-state frames read higher than the first, not lower. Control edges made like the frame's (0.2 ns edges, 0.7 ns after the beacon's) moved the fitted charge gain by 0.12%, the wrong way.

Fix: the changeover charge. The model now reads 501.95, 456.48 and 555.24 mV at tt, ss_cold and ff_hot against the transistor frame's 499.27, 452.69 and 555.30 mV.
