# Sequencer counted twice as fast under d_cosim

In the first channel runs every window of the sequencer came at half its cycle number: rst rose on the first edge after reset and xfr at cycle 88. The adc_bridge between the kit buffers and d_cosim passes through the unknown level on every edge, and Icarus treats both 0 to x and x to 1 as rising edges, so each clock period gave two posedges. The co-simulation wrapper now resolves each input with `=== 1'b1` before the sequencer sees it, so a rising edge is one posedge. The sequencer's own bench cannot see this, because it drives clean levels. A run of the harness alone showed the windows at their cycles afterwards.
