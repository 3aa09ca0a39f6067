# Control lines swapped at the co-simulation bridge

With the bridges listed from bit 0 up, the controls came out in the wrong order. A one-line test module showed that ngspice's d_cosim with Icarus maps the first port of an XSPICE vector to the most significant bit of the Verilog vector, for inputs and outputs alike. The harness in benches/sequencer.spice now lists both vectors from the top bit down. The wrapper had also been declared 17 bits wide for 15 outputs, which shifted every output by two until it was cut to 15.
