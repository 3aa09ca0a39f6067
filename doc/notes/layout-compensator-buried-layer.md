# Compensator layout: nBuLay around the avdd well taps

The first DRC run of ambient_compensator reported NBL.a (nBuLay width under 1.0 um) and NW.e1 at the first ntap1 of the avdd rail. The kit's deck derives an nBuLay from every NWell, shrunk by 1.0 um on each side, and joins it with the nBuLay that ntap1 draws 0.24 um around its diffusion. The well ended 0.62 um past the taps, so each tap's own nBuLay stuck out of the derived one as a sliver 0.62 um wide. The first tap also sat 0.4 um from the well's left end, inside the 0.62 um that NW.e1 asks under ThickGateOx.

The avdd well now reaches 1.3 um beyond the taps' diffusion on every side, so each tap's nBuLay lies inside the derived one. The dvdd well of the input inverters is too small to imply any nBuLay, so its tap keeps its own, and it stays clear of the avdd well by more than the 2.2 um of NBL.d.
