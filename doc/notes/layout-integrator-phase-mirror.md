# Integrator layout: load on the pha and phb enable lines

The pha and phb gates are drawn as mirror images about the axis of the capacitor array, with their logic on either side of the switch-node cluster. In the first version of the cluster the booster, its sink and the pd well lay between the pha logic and its gates, and the pha logic's NMOS row was left-aligned while its PMOS row, which is longer, set the end of the group. The extracted wiring was 19.7 fF (en) and 19.2 fF (enb) for pha against 16.3 fF and 12.9 fF for phb, so the two phases would have switched with different edges.

The cluster now ends with a spacer that puts the phb gates as far from the phb logic as the pha gates are from the pha logic, and the pha logic's NMOS row is placed flush with the end of its PMOS row, as in the mirrored phb group. That left 4.9 fF between pha's enb and the dmp enable line on the next track, which runs past the pha logic only. The dmp enable lines now take the two lowest tracks, and an empty track separates the enable lines from the bias lines above them.

| Line | pha | phb |
|---|---|---|
| en | 18.3 fF | 18.9 fF |
| enb | 15.3 fF | 15.5 fF |
