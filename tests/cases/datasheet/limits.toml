# Locked rows of the datasheet tests
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "ugf"
figure = "loop.ugf_mhz"
min = 2.5
unit = "MHz"
about = "Loop-gain unity frequency, 200 pF load"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -15
max = 15
unit = "mV"
samples = 50
statistic = "3sigma"
about = "Input offset, mean and 3 sigma"

[[spec]]
name = "noise"
figure = "noise.vn_100k_nv"
max = 40
unit = "nV/rtHz"
stretch = true
about = "Input-referred noise at 100 kHz"
