# Corners and one row for each bench that the plots read, for the made-up run folder

[[corner]]
name = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
vdd = 3.0
temp = 105

[[corner]]
name = "ss_cold"
vdd = 3.0
temp = -40

[[corner]]
name = "ff_hot"
vdd = 3.6
temp = 105

[[corner]]
name = "ff_cold"
vdd = 3.6
temp = -40

[[spec]]
name = "ugf"
figure = "loop.ugf_mhz"
min = 2.5

[[spec]]
name = "settling"
figure = "step.settle_ns"
max = 1000

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -10
max = 10

[[spec]]
name = "noise"
figure = "noise.vn_100k_nv"
max = 100

[[spec]]
name = "psrr"
figure = "psrr.psrr_10k_db"
min = 60

[[spec]]
name = "wake_time"
figure = "wake.wake_time_ns"
max = 2000

[[spec]]
name = "wake_long_time"
figure = "wake_long.wake_long_time_ns"
max = 2000

[[spec]]
name = "wake_moved_time"
figure = "wake_moved.wake_moved_time_ns"
max = 2000
