# Operating point with the integration caps floating

The residual and frontend benches first stopped at time zero with "Transient op failed, timestep too small", and the sampling-loop bench needed gmin stepping. With rst, pha and phb all low, caps A and B have no DC path, and the operating point is singular. The benches now hold rst high from time zero through cycle 0 (and through the whole AC run of the sampling loop), which does not change the frame from cycle 1 on.
