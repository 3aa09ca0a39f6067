# Overlap of the phase switches on d

The level shifter's outputs rise about 0.7 ns after its input and fall about 1.6 ns after it, on out and outb alike. Transmission gates driven straight from out would therefore close the next phase about 0.9 ns before the last one opens, and short caps A and B or vdump through d. Each gate is now enabled by out AND NOT outb, so that it closes on the rising out and opens on the rising outb. This leaves a gap of about 0.7 ns in which d floats. The charge that d gathers in the gap goes to the next phase's cap, so the effective switching instant is the closing of the next gate, about 1.6 ns after the control edge.
