frost-drive power-up with pd held high, then wake-up into the discharged load

* supply ramps from zero in 1 us; pd follows it and falls 10 us later
VDD vdd 0 pwl(0 0 1u {vdd})
VPD pdsrc 0 pwl(0 0 1u {vdd} 11u {vdd} 11.01u 0)

* load_range low through 1 kOhm, the 200 pF range
VRANGE rangesrc 0 0

* one buffer for each input level, each with its own reference, pd resistor and load
IBIAS1 vdd ibias1 10u
VIN1 src1 0 1.0
RIN1 src1 inp1 1k
RPD1 pdsrc pd1 1k
RRANGE1 rangesrc load_range1 1k
XLOW vdd 0 ibias1 inp1 out1 out1 pd1 load_range1 frost_drive
CL1 out1 0 200p

IBIAS2 vdd ibias2 10u
VIN2 src2 0 1.25
RIN2 src2 inp2 1k
RPD2 pdsrc pd2 1k
RRANGE2 rangesrc load_range2 1k
XMID vdd 0 ibias2 inp2 out2 out2 pd2 load_range2 frost_drive
CL2 out2 0 200p

IBIAS3 vdd ibias3 10u
VIN3 src3 0 1.5
RIN3 src3 inp3 1k
RPD3 pdsrc pd3 1k
RRANGE3 rangesrc load_range3 1k
XHIGH vdd 0 ibias3 inp3 out3 out3 pd3 load_range3 frost_drive
CL3 out3 0 200p

.options method=gear reltol=1e-4
.control
save v(out1) v(out2) v(out3) v(xlow.n1) v(xlow.run) v(xmid.n1) v(xmid.run) v(xhigh.n1) v(xhigh.run)
tran 10n 30u 0 0.2u

* overshoot above the input, from the supply ramp to the end
meas tran out1_peak max v(out1) from=0 to=30u
meas tran out2_peak max v(out2) from=0 to=30u
meas tran out3_peak max v(out3) from=0 to=30u
let over1 = max(out1_peak - 1.0, 0)
let over2 = max(out2_peak - 1.25, 0)
let over3 = max(out3_peak - 1.5, 0)
let powerup_pd_overshoot_mv = 1e3*max(max(over1, over2), over3)
print powerup_pd_overshoot_mv

* output still at ground while pd is high
meas tran out2_asleep max v(out2) from=0 to=11u
let asleep_out_mv = 1e3*out2_asleep
print asleep_out_mv

* error at the end
meas tran out1_end avg v(out1) from=28u to=30u
meas tran out2_end avg v(out2) from=28u to=30u
meas tran out3_end avg v(out3) from=28u to=30u
let powerup_pd_error_mv = 1e3*max(max(abs(out1_end - 1.0), abs(out2_end - 1.25)), abs(out3_end - 1.5))
print powerup_pd_error_mv

* n1 and run of each buffer, for n1's distance above its rest as run rises
set wr_singlescale
set wr_vecnames
wrdata release.txt v(xlow.n1) v(xlow.run) v(xmid.n1) v(xmid.run) v(xhigh.n1) v(xhigh.run)
.endc
.end
