# Amplifier read one cycle late

The model bench's amplifier run read each transfer over the last 50 ns of its bench frame, the end of cycle 191. The frame bench reads the output up to the clock edge on which valid falls, the end of cycle 190. With a settled amplifier the two agree, but with the OTA's Miller capacitors entered seven times too large (the planted fault tests/faults/miller_capacitor_digits.patch) the output still rises 9.5 mV in that cycle, and the model read 439.5 mV at tt against the transistor frame's 427.3 mV.

Fix: the amplifier run is read at the frame bench's instant, and the model then reads 430.7 mV. The model bench also stopped rejecting a transistor frame whose output moves after valid falls. It prints that movement as transistor_still_mv and compares the two outputs at the same instant, while the frame bench's own rows judge the stillness.
