# Rows and corners for the crossings generator tests
[[corner]]
name = "ff_hot_3v0"
process = "ff"
vdd = 3.0
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "tt_cold_3v0"
process = "tt"
vdd = 3.0
temp = -40

[[spec]]
name = "ugf"
figure = "loop.ugf_mhz"
min = 2.5
unit = "MHz"
about = "Loop-gain unity frequency"

[[spec]]
name = "ugf_high"
figure = "loop.ugf_mhz"
min = 6
unit = "MHz"
about = "Unity frequency above the fast crossing's"

[[spec]]
name = "dc_gain_tt"
figure = "loop.gain_db"
min = 120.5
unit = "dB"
corners = ["tt"]
reason = "judged at typical only"
about = "DC gain at typical"

[[spec]]
name = "gain_margin_load"
figure = "loop.gain_margin_db"
min = 10
unit = "dB"
at = { cload = ["160p", "240p"] }
about = "Gain margin, 160 and 240 pF"

[[spec]]
name = "gain_margin_input"
figure = "loop.gain_margin_db"
min = 10
unit = "dB"
at = { vin = [1.0, 1.5] }
about = "Gain margin, inputs of 1.0 and 1.5 V"

[[spec]]
name = "settle_fall"
figure = "step.settle_fall_ns"
max = 800
unit = "ns"
about = "Settling to 1%, falling step"
