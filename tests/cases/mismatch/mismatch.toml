[[spec]]
name = "residual"
about = "residual current"
figure = "residual.residual_na"
unit = "nA"
max = 100

[[spec]]
name = "residual_mismatch"
about = "residual current, mismatch"
figure = "residual.residual_na"
unit = "nA"
max = 100
corners = ["tt"]
reason = "typical"
samples = 3

[[spec]]
name = "offset_dark_mismatch"
about = "offset at 0 ambient, mismatch"
figure = "offset.offset_mv"
at = {iamb = [0]}
unit = "mV"
stretch = true
corners = ["tt"]
reason = "typical"
samples = 3

[[spec]]
name = "offset_ambient_mismatch"
about = "offset at 2 uA ambient, mismatch"
figure = "offset.offset_mv"
at = {iamb = [2e-6]}
unit = "mV"
stretch = true
corners = ["tt"]
reason = "typical"
samples = 3

[[spec]]
name = "ambient_shift_mismatch"
about = "ambient shift, mismatch"
figure = "ambient.shift_mv"
unit = "mV"
max = 10
samples = 3

[[spec]]
name = "test_gain"
about = "test-mode gain error, mismatch"
figure = "test_mode.gain_error_pct"
unit = "%"
max = 4
samples = 3
