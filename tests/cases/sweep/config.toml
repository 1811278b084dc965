# Rows and corners for the load-sweep generator tests, in both load ranges
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.6
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "ugf"
figure = "loop.ugf_mhz"
min = 2.5
unit = "MHz"
about = "Loop-gain unity frequency"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
about = "Phase margin"

[[spec]]
name = "gain_margin"
figure = "loop.gain_margin_db"
min = 10
unit = "dB"
about = "Gain margin"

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

[[spec]]
name = "range_ugf"
figure = "loop.ugf_mhz"
min = 2.5
unit = "MHz"
at = { range_high = 1, cload = ["400p", "500p", "600p"] }
about = "Loop-gain unity frequency, 500 pF range"

[[spec]]
name = "range_phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
at = { range_high = 1, cload = ["400p", "500p", "600p"] }
about = "Phase margin, 500 pF range"

[[spec]]
name = "range_gain_margin"
figure = "loop.gain_margin_db"
min = 10
unit = "dB"
at = { range_high = 1, cload = ["400p", "500p", "600p"] }
about = "Gain margin, 500 pF range"

[[spec]]
name = "range_settle_fall"
figure = "step.settle_fall_ns"
max = 800
unit = "ns"
at = { range_high = 1, cload = "500p" }
about = "Settling to 1%, falling step, 500 pF range"
