# First frame after power-up 18% low

The first frame read 409 mV instead of 500 mV, and then 38 mV once the amplifier had changed. vrst and vocm were still rising through the whole frame, because the bias lines charge from the 1 uA reference (about 3.5 pF of long mirror gates on nref), vrst's diode ran at 0.25 uA into 2 pF and vocm's at 0.5 uA into 1 pF. Caps A and B also started from 0.14 V and pulled vrst down when they were reset. vrst now runs at 3.75 uA and vocm at 2 uA, four of the mirror sinks have a quarter of xrefb's gate, a start-up sink pulls pgate down until vrst is up, the sequencer holds rst high while rst_n is low so the caps wait at vrst, and the benches hold rst_n low for 5 us after the 1 us supply ramp. The frame then read 489 mV at tt.
