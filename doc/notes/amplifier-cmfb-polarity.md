# Common-mode feedback of the two-stage OTA

Driving the switched-capacitor CMFB onto the first-stage NMOS load gates or the PMOS tail gives positive feedback in this OTA. The sense capacitors carry the output common mode onto the control node with a positive sign, and the path from either control through the first stage and the NMOS common-source second stage is also non-inverting, so the loop has no inversion. The control node (cmc) now drives the gates of the second-stage PMOS sources, which inverts once and closes a one-stage loop. The first stage then needs its own common mode, which a 2 Mohm rhigh sense from each first-stage output to the load gates provides, bypassed by 75 fF so that the sense loop stays stable. The sense resistors cost under 3 dB of open-loop gain, which stays above 80 dB at every corner in ota_loops.
