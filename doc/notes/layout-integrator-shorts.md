# Integrator layout: shorts found by LVS

Two shorts in the integrator layout passed DRC and were caught by the match against the schematic.

avdd and dvdd were shorted. The two supplies run as Metal3 straps 0.8 um apart over the PMOS rail. The well tie of the vrep well drops from that rail to its track, and where a drop of another net held its column it changed to Metal4 through a via stack whose Metal3 pad was 0.72 um tall, which touched both straps. The straps are now 1.2 um apart, and the stack under a well tie has a flat pad.

ibnf was shorted to vss. A Metal5 strip that joins the bottom plates of the array and of the filter capacitor was drawn across the Metal5 island that takes the filter capacitor's top plate down, after the band grew and the array moved. The tab of the filter capacitor is now at its far corner, and the strip stops 2 um short of it.
