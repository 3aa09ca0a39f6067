* The cells of the bench
* sc_amplifier
.subckt sc_amplifier a b
.ends
