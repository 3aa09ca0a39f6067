# Charge lost at d towards full scale

With eight lit periods of 500 nA in the 2 uA sub-frame, so that cap A swings as far as at full scale, the model with charge sharing at d alone missed that sub-frame by 152 uV rms at tt. Cap A's increments fell faster from period to period than cap B's rose, which charge sharing alone cannot do, because it moves the same charge out of one cap and into the other.

Cause: d is not a perfect current-source node. The Icg sink and the cascode M2 give it a finite output conductance, so the current into the joined cap falls as the cap's voltage rises.

Fix: the model gives d a conductance towards vdump, fitted with the lag and Cd. In that form of the model it came out at 15 nS at tt, the fit left 27 to 45 uV rms, and the lag (0.8 ns) and Cd (6.9 fF) landed near the budget's 1.5 ns and 6 fF. With the changeover charge added later, the same fit gives 12.9 to 15.5 nS and a Cd of 7.7 to 8.0 fF over the three corners, and the lag at its floor of zero.

A second miss followed. With the switch charge fitted in each sub-frame, it traded against the charge gain: 0.6 fC at 2 uA against 1.0 fC at 0 and 5 uA, although the three sub-frames' raw differences agree within 0.02 mV a period. Interpolated over ambient, the pair put a dip of 2.5 mV into the grid's zero-signal offset at 2 uA, and the grid INL read 0.15% at tt. The switch charge is now one value, fitted jointly over the three sub-frames with the lag, Cd and the conductance, each sub-frame keeping only its charge gain and residual. The grid INL was then 0.020% at tt.
