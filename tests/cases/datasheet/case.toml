kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddl = 1.2}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -20
cap = "wcs"
params = {vddl = 1.08}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 85
cap = "bcs"
params = {vddl = 1.32}

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "ota_loops"
deck = "benches/ota_loops.sp"

[[bench]]
name = "ambient"
deck = "benches/ambient.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "model"
command = "python3 -m bollard_null.model"

[[bench]]
name = "reset_check"
command = "make -s reset-check"

[[spec]]
name = "gain"
about = "signal gain, 0 to 500 nA"
figure = "gain.gain_mv_per_na"
unit = "mV/nA"
min = 1.70
max = 2.30
at = {iamb = [0, 5e-6]}

[[spec]]
name = "pm_differential"
about = "OTA differential-loop phase margin, worst configuration"
figure = "ota_loops.pm_differential_deg"
unit = "deg"
min = 60

[[spec]]
name = "ambient_shift_mismatch"
about = "output shift, ambient 0 to 5 uA at 250 nA beacon, mismatch"
figure = "ambient.shift_mv"
unit = "mV"
max = 10
samples = 2

[[spec]]
name = "dynamic_range"
about = "dynamic range at 5 uA ambient, estimate from .noise with analytic shot noise"
figure = "noise.dynamic_range_db"
unit = "dB"
min = 54
stretch = true

[[spec]]
name = "model_agreement"
about = "model against transistors, 2 uA ambient and 250 nA beacon"
figure = "model.agreement_mv"
unit = "mV"
max = 10

[[spec]]
name = "model_inl"
about = "integral nonlinearity over the ambient-by-signal grid, model"
figure = "model.grid_inl_pct"
unit = "%"
max = 0.5

[[spec]]
name = "logic_reset"
about = "sequencer outputs unknown after reset, Icarus"
figure = "reset_check.unknown_outputs"
max = 0
corners = ["tt"]
