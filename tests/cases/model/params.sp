frost-drive model bench parameters, read back

.param cload=200p range_high=0

VRANGE range 0 {range_high*vdd}
RRANGE range 0 1k
CL out 0 {cload}
RL out 0 1k

.control
op
let range_v = v(range)
print range_v
let cload_f = @cl[capacitance]
print cload_f
.endc
.end
