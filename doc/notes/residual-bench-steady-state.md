# Residual bench started at power-up

The residual bench released pre at 50 ns and sampled the ambient 1 us later, as the first frame after power-up does. With the gate-line filters the bypass switch's release and 4 fF of layout coupling from the pre shifter left a 10 mV step on the filtered line, which was still settling through the window, and the extracted tt residual read 160 nA. The row is about a frame in normal operation, so the bench now takes its operating point in the compensate state with pre low, as the previous frame leaves the memory, and runs one steady-state frame. Power-up stays the startup bench's case. The schematic reads 18.3 nA at tt in that form.
