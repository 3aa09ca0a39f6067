# Compensator extraction: the filter resistor's body node

The extracted netlist of ambient_compensator holds one unnamed net with no device on it and about 41 fF to vss, tied off by a 1e15 ohm resistor. It is the body of the filter resistor xrfil. Magic extracts the rhigh body as a node of its own with its capacitance to the substrate, and connects it to nothing. The rhigh model already carries the body's capacitance in its own parameters, so the node changes no simulated result, but it makes up 41 fF of the 184 fF that the pex check reports as the cell's wiring capacitance.

The net's name follows the resistor's position, so a bench must not refer to it.
