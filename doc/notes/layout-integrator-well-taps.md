# Integrator layout: n-well taps and the derived buried layer

The first DRC run of the integrator reported NBL.a, NBL.c and NBL.d at every ntap1 in a wide well. The kit's deck derives a buried layer from every n-well, shrunk by 1.5 um and grown by 0.5 um, and merges it with the nBuLay that ntap1 draws around its diffusion. A tap near the edge of a wide well left a notch in that union (NBL.a, width 1 um), and at 1.8 um from a well of another net the tap's own nBuLay came closer than 2.2 um to that well (NBL.d) and 3.2 um to its derived layer (NBL.c).

Each tap in a well wider than 3 um is now placed at least 1.3 um from the well's edges, so that its nBuLay lies inside the derived layer. Wells of different nets are 2.4 um apart where one of them is too small to derive a buried layer, and 1.8 um apart otherwise.

The same run reported NW.e1 and TGO.a. ThickGateOx drawn over the whole band covered the taps, and a tap inside ThickGateOx needs 0.62 um of n-well around it. The oxide now stops 0.27 um short of the tap rows, and the taps under the switch node, which lie inside it, have 1.35 um of well around them. The substrate taps' pSD also came within 0.4 um of NMOS gates (pSD.j1), so the NMOS diffusion now starts 1.5 um above the vss rail.
