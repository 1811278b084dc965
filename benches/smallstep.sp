frost-drive 10 mV step, small-signal overshoot

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* pd held low through 1 kOhm, as a converter drives it
VPD pdsrc 0 0

* load_range low through 1 kOhm, the 200 pF range
VRANGE rangesrc 0 0

* 10 mV up at 1 us, down at 3 us, 10 ns edges through 1 kOhm
VIN src 0 pwl(0 1.25 1u 1.25 1.01u 1.26 3u 1.26 3.01u 1.25 5u 1.25)
RIN src inp 1k

RPD pdsrc pd 1k
RRANGE rangesrc load_range 1k
XDUT vdd 0 ibias inp out out pd load_range frost_drive
CL out 0 200p

.options method=gear reltol=1e-4
.control
save v(out)
tran 0.5n 5u

* overshoot as a share of the step, worst edge
meas tran base_low avg v(out) from=0.8u to=1u
meas tran base_high avg v(out) from=2.8u to=3u
meas tran base_end avg v(out) from=4.8u to=5u
meas tran peak_high max v(out) from=1u to=3u
meas tran peak_low min v(out) from=3u to=5u
let step_v = base_high - base_low
let rise_pct = 100*max(peak_high - base_high, 0)/step_v
let fall_pct = 100*max(base_end - peak_low, 0)/step_v
let small_overshoot_pct = max(rise_pct, fall_pct)
print rise_pct fall_pct small_overshoot_pct
.endc
.end
