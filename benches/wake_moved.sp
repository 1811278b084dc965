frost-drive wake-up into a load that the input left while asleep

VDD vdd 0 {vdd}

* pd rises at 5 us and falls at 105 us, 10 ns edges through 1 kOhm
VPD pdsrc 0 pwl(0 0 5u 0 5.01u {vdd} 105u {vdd} 105.01u 0)

* load_range low through 1 kOhm, the 200 pF range
VRANGE rangesrc 0 0

* input moved from 1.5 to 1.0 V at 55 us, halfway through the power-down
IBIAS1 vdd ibias1 10u
VIN1 src1 0 pwl(0 1.5 55u 1.5 55.01u 1.0)
RIN1 src1 inp1 1k
RPD1 pdsrc pd1 1k
RRANGE1 rangesrc load_range1 1k
XFALL vdd 0 ibias1 inp1 out1 out1 pd1 load_range1 frost_drive
CL1 out1 0 200p

* and from 1.0 to 1.5 V
IBIAS2 vdd ibias2 10u
VIN2 src2 0 pwl(0 1.0 55u 1.0 55.01u 1.5)
RIN2 src2 inp2 1k
RPD2 pdsrc pd2 1k
RRANGE2 rangesrc load_range2 1k
XRISE vdd 0 ibias2 inp2 out2 out2 pd2 load_range2 frost_drive
CL2 out2 0 200p

* a buffer left on, stepped from 1.5 to 1.0 V as the others wake
VPDON pdon 0 0
IBIAS3 vdd ibias3 10u
VIN3 src3 0 pwl(0 1.5 105u 1.5 105.01u 1.0)
RIN3 src3 inp3 1k
RPD3 pdon pd3 1k
RRANGE3 rangesrc load_range3 1k
XPLAIN vdd 0 ibias3 inp3 out3 out3 pd3 load_range3 frost_drive
CL3 out3 0 200p

.options method=gear reltol=1e-4
.control
save v(pd1) v(out1) v(xfall.n1) v(xfall.n2) v(xfall.run) v(out2) v(xrise.n1) v(xrise.n2) v(xrise.run) v(out3)
tran 10n 110u 0 1u
set wr_singlescale
set wr_vecnames
wrdata wake_moved.txt v(pd1) v(out1) v(xfall.n1) v(xfall.n2) v(xfall.run) v(out2) v(xrise.n1) v(xrise.n2) v(xrise.run) v(out3)
.endc
.end
