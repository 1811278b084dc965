# Rows and corners for the load-sweep generator tests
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
