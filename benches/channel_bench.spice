* frame benches: clock, reset, sequencer, channel and loads; the deck sets
* trelease, and frame 0 starts on the first clock edge after it
.param tclk=62.5n tframe={192*tclk} tstart=50n
.param tframe0={tstart + (floor((trelease - tstart)/tclk) + 1)*tclk}

* 1 uA bench reference with 1 Gohm and 1 pF of source impedance
iiref avdd iref 1u
riref avdd iref 1g
ciref iref 0 1p

* 16 MHz clock and reset through source resistance
vclk clk_source 0 pulse(0 {vddl} {tstart} 1n 1n {tclk/2-1n} {tclk})
rclk clk_source clk 50
vrst_n rst_n_source 0 pwl(0 0 {trelease} 0 {trelease+2n} {vddl})
rrst_n rst_n_source rst_n 1k

* ramp-rejecting window, low unless a run sets window=1
.param window=0
vwindow window_source 0 pwl(0 0 {tramp} {window*vddl})
rwindow window_source window 1k

* photodiode capacitance
cpd pd 0 1p

xsequencer dvdd 0 clk rst_n test code0 code1 code2 code3 window
+ rst cmp pre dmp pha phb xfr cf1 cf2 leg0 leg1 leg2 leg3 amb valid sequencer_harness

xchannel avdd dvdd 0 pd iref rst cmp pre dmp pha phb xfr cf1 cf2
+ leg0 leg1 leg2 leg3 amb outp outn bollard_null_analog

* sampler loads and the valid pin's load
cload_p outp 0 1p
cload_n outn 0 1p
cvalid valid 0 10f
