* The cells of the bench
* ambient_compensator, extracted by Magic
.subckt ambient_compensator a b
.ends
* correlating_integrator, extracted by Magic
.subckt correlating_integrator a b
.ends
* sc_amplifier
.subckt sc_amplifier a b
.ends
