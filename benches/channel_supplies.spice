* supplies ramp up while the sequencer is held in reset, and reset is held
* 5 us longer while the bias lines charge from the 1 uA reference; the
* photodiode's cathode has its own supply, so power excludes photocurrent
.param tramp=1u trelease=6u
vavdd avdd 0 pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {tramp} {vddl})
vpdsup pdsup 0 pwl(0 0 {tramp} {vdd})
