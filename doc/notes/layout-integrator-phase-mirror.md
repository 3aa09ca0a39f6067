# Integrator layout: load on the pha and phb enable lines

The pha and phb gates are drawn as mirror images about the axis of the capacitor array, with their logic on either side of the switch-node cluster. In the first version of the cluster the booster, its sink and the pd well lay between the pha logic and its gates, and the pha logic's NMOS row was left-aligned while its PMOS row, which is longer, set the end of the group. The extracted wiring on the enable lines was 19.7 fF (en) and 19.2 fF (enb) for pha against 16.3 fF and 12.9 fF for phb, so the two phases would have switched with different edges.

The cluster now ends with a spacer that puts the phb gates as far from the phb logic as the pha gates are from the pha logic, and the pha logic's NMOS row is placed flush with the end of its PMOS row, as in the mirrored phb group. The enable lines now carry 17.8 fF and 18.1 fF (pha) against 18.1 fF and 14.7 fF (phb). The remaining difference on enb comes from the order of the PMOS gates in the cluster (pha, dmp, phb), which puts the dmp gate between them.
