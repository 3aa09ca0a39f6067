# OTA held at avdd in reset

The first amplifier transient at tt started with both outputs at avdd and stayed there until the first transfer. In reset the OTA is in unity feedback, so at that state its inputs are at avdd, the PMOS input pair and the NMOS drivers are off, and the CMFB can only turn the PMOS sources off. The operating point finds this state at every corner when cmc is left free. A 1 uA NMOS sink on each output now walks the outputs down with the sources off, but only at about 0.1 V/us at tt, so the state still ends only when xfr first pulls the inputs down. Started there, the amplifier testbench ended its first transfer with the output common mode at 1.20 V (tt) and 0.95 V (ss_cold), and was back at 1.47 to 1.48 V by the end of the second. The benches set the working state with .ic on cmc and both outputs. A faster cure, not yet built, is a pair of PMOS spill devices from the tail node with their gates on the ibp bias, which would steer the tail current into the first-stage outputs whenever the inputs rise above the bias.
