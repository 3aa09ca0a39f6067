# Frame output at the level shifters' worst ratio

The frame bench at sf and at fs, -20 C, 3.6 V and 1.08 V gives 685.7 mV and 690.2 mV of differential output at 2 uA ambient and 250 nA beacon, against 425 to 575 mV for the row function (Corner crossings, Locked rows). Both runs hold the drawn core extracted, finish their frame and pass the frame measurement's stillness check, and the power stays near 0.42 mW.

The front end gives the same excess on its own. The frontend bench's charge ratio (differential charge on caps A and B over the beacon's, 1 when exact) is 1.44 and 1.45 at these two crossings, and 1.27 to 1.50 at every crossing, all with the extracted core. The output is 1.37 times the ideal 500 mV, so the error arises in the front end, ahead of the amplifier. With `--schematic` the same bench gives a ratio of 1.003 at sf, -20 C, 3.6 V and 1.08 V, and 0.998 at tt, while the extracted core gives 1.377 at tt. The excess charge thus comes with the extracted core at every corner, tt included, and not with the level shifters' worst ratio. These are single `signoff sim` runs of the frontend bench on the same commit.

Cause: not found in the extracted netlist, and possibly shared with the residual's miss on the extracted core (the note Residual on the extracted core). Fix: none yet, and the case stays listed.

Cause and fix, found after these runs: the same coupling onto the filtered Icg line moved Icg at every phb edge, in step with the phase, which the correlation takes for signal. With the filter taken out of the integrator and the pd and boost tracks moved among the quiet lines, the extracted tt frame reads 499 mV. The crossing record made after these changes has the current figures.
