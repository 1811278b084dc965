frost-drive in an integrator's plain deck: supply ramp, pd pulses, wake-ups and range changes

VIN src 0 1.25
RIN src inp 1k

* supply up in 1 ms with pd low, then the cases below, each 10 ns edges through 1 kOhm:
*   pd pulses of 1 us at 1.05 ms and 100 ns at 1.1 ms
*   100 us asleep from 1.15 ms
*   load_range up at 1.3 ms and down at 1.35 ms while awake
*   pd up at 1.4 ms, load_range up at 1.45 ms while asleep, pd down at 1.5 ms,
*   pd up at 1.55 ms, load_range down at 1.6 ms while asleep, pd down at 1.65 ms
VDD vdd 0 pwl(0 0 1m {vdd})
IBIAS vdd ibias 10u
VPD pdsrc 0 pwl(0 0 1.05m 0 1.05001m {vdd} 1.051m {vdd} 1.05101m 0
+ 1.1m 0 1.10001m {vdd} 1.1001m {vdd} 1.10011m 0
+ 1.15m 0 1.15001m {vdd} 1.25m {vdd} 1.25001m 0
+ 1.4m 0 1.40001m {vdd} 1.5m {vdd} 1.50001m 0
+ 1.55m 0 1.55001m {vdd} 1.65m {vdd} 1.65001m 0)
RPD pdsrc pd 1k
VRANGE rangesrc 0 pwl(0 0 1.3m 0 1.30001m {vdd} 1.35m {vdd} 1.35001m 0
+ 1.45m 0 1.45001m {vdd} 1.6m {vdd} 1.60001m 0)
RRANGE rangesrc load_range 1k

XDUT vdd 0 ibias inp out out pd load_range frost_drive
CL out 0 200p

* the same buffer woken from the operating point with pd high, out near a rail
VDD2 vdd2 0 {vdd}
IBIAS2 vdd2 ibias2 10u
VIN2 src2 0 1.25
RIN2 src2 inp2 1k
VPD2 pdsrc2 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
RPD2 pdsrc2 pd2 1k
VRANGE2 rangesrc2 0 0
RRANGE2 rangesrc2 load_range2 1k
XSLEPT vdd2 0 ibias2 inp2 out2 out2 pd2 load_range2 frost_drive
CL2 out2 0 200p

* the kit's models and these options only: no optran, trtol, nodeset or ic
.options method=gear reltol=1e-4
.control
save v(out) v(out2) v(pd) v(load_range)
tran 0.5u 1.7m

* error 10 us after the end of each case
meas tran ramp_v find v(out) at=1.01m
meas tran pulse_long_v find v(out) at=1.061m
meas tran pulse_short_v find v(out) at=1.1101m
meas tran wake_v find v(out) at=1.26m
meas tran range_up_v find v(out) at=1.31m
meas tran range_down_v find v(out) at=1.36m
meas tran asleep_up_v find v(out) at=1.51m
meas tran asleep_down_v find v(out) at=1.66m
meas tran slept_v find v(out2) at=15.01u
let ramp_mv = 1e3*abs(ramp_v - 1.25)
let pulse_long_mv = 1e3*abs(pulse_long_v - 1.25)
let pulse_short_mv = 1e3*abs(pulse_short_v - 1.25)
let wake_mv = 1e3*abs(wake_v - 1.25)
let range_up_mv = 1e3*abs(range_up_v - 1.25)
let range_down_mv = 1e3*abs(range_down_v - 1.25)
let asleep_up_mv = 1e3*abs(asleep_up_v - 1.25)
let asleep_down_mv = 1e3*abs(asleep_down_v - 1.25)
let slept_mv = 1e3*abs(slept_v - 1.25)
print ramp_mv pulse_long_mv pulse_short_mv wake_mv range_up_mv range_down_mv asleep_up_mv asleep_down_mv slept_mv
let plain_tran_mv = max(max(max(ramp_mv, pulse_long_mv), max(pulse_short_mv, wake_mv)), max(max(range_up_mv, range_down_mv), max(max(asleep_up_mv, asleep_down_mv), slept_mv)))
print plain_tran_mv

set wr_singlescale
set wr_vecnames
wrdata integration_tran.txt v(out) v(out2) v(pd) v(load_range)
.endc
.end
