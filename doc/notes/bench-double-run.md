# Frame bench ran its transient twice

A deck with `.tran` in the netlist and `run` in its control block ran the transient twice in batch mode. The second run could not restart the Icarus simulation ("This VVP simulation has already run"), so the sequencer outputs were lost and the run failed. The frame decks now start their transient from the control block alone and keep their measures as `.meas` lines, which ngspice evaluates after that run.
