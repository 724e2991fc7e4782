kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "low"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.89
temp = 105
params = {vref = 1.2}

[[spec]]
name = "gain"
about = "Gain"
figure = "sweep.gain_v"
min = 0.5
unit = "V"

[[spec]]
name = "gain_tt"
about = "Gain at the typical corner"
figure = "sweep.gain_v"
min = 0.5
unit = "V"
corners = ["tt"]
reason = "covered by the wider row"

[[spec]]
name = "offset"
about = "Offset"
figure = "sweep.offset_mv"
max = 10
unit = "mV"
at = {iload = [1e-4, 0]}

[[spec]]
name = "spread"
about = "Spread with mismatch"
figure = "sweep.spread_v"
min = 1
max = 5
unit = "V"
samples = 2
corners = ["tt"]
reason = "mismatch at the typical corner"

[[spec]]
name = "leak"
about = "Leakage"
figure = "sweep.leak_ua"
max = 2
unit = "uA"
corners = ["fast"]
reason = "leakage is largest at the fast corner"

[[spec]]
name = "model_error"
about = "Model error"
figure = "model.error_pct"
max = 10
unit = "%"
corners = ["tt"]
reason = "the model is compared at the typical corner"
