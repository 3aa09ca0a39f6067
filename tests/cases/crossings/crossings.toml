[[corner]]
name = "sf_cold_high"
process = "sf"
vdd = 3.6
temp = -20
params = {vddl = 1.08}

[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 3.0
temp = 85
res = "wcs"
cap = "wcs"
params = {vddl = 1.08}

[[spec]]
name = "residual"
about = "residual current"
figure = "residual.residual_na"
unit = "nA"
max = 100

[[spec]]
name = "pm_booster"
about = "booster margin"
figure = "booster_loop.pm_booster_deg"
unit = "deg"
min = 60

[[spec]]
name = "function"
about = "output at 2 uA and 250 nA"
figure = "frame.vout_mv"
unit = "mV"
min = 425
max = 575

[[spec]]
name = "power"
about = "supply power"
figure = "frame.power_mw"
unit = "mW"
max = 0.8
corners = ["tt"]
reason = "typical only"
