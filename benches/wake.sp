frost-drive wake-up into the charged load after 100 us of power-down

* load and range, overridden by signoff where a row sets them
.param cload=200p range_high=0

VDD vdd 0 {vdd}

* pd rises at 5 us and falls at 105 us, 10 ns edges through 1 kOhm
VPD pdsrc 0 pwl(0 0 5u 0 5.01u {vdd} 105u {vdd} 105.01u 0)

* load_range through 1 kOhm, low for the 200 pF range unless a row sets it
VRANGE rangesrc 0 {range_high*vdd}

* one buffer at each input level, each with its own reference, pd resistor and load
IBIAS1 vdd ibias1 10u
VIN1 src1 0 1.0
RIN1 src1 inp1 1k
RPD1 pdsrc pd1 1k
RRANGE1 rangesrc load_range1 1k
XLOW vdd 0 ibias1 inp1 out1 out1 pd1 load_range1 frost_drive
CL1 out1 0 {cload}

IBIAS2 vdd ibias2 10u
VIN2 src2 0 1.25
RIN2 src2 inp2 1k
RPD2 pdsrc pd2 1k
RRANGE2 rangesrc load_range2 1k
XMID vdd 0 ibias2 inp2 out2 out2 pd2 load_range2 frost_drive
CL2 out2 0 {cload}

IBIAS3 vdd ibias3 10u
VIN3 src3 0 1.5
RIN3 src3 inp3 1k
RPD3 pdsrc pd3 1k
RRANGE3 rangesrc load_range3 1k
XHIGH vdd 0 ibias3 inp3 out3 out3 pd3 load_range3 frost_drive
CL3 out3 0 {cload}

.options method=gear reltol=1e-4
.control
save v(pd1) v(out1) v(xlow.n1) v(xlow.run) v(pd2) v(out2) v(xmid.n1) v(xmid.run) v(pd3) v(out3) v(xhigh.n1) v(xhigh.run)
* nothing moves while asleep, so the step may grow to 1 us there
tran 50n 110u 0 1u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(pd1) v(out1) v(xlow.n1) v(xlow.run) v(pd2) v(out2) v(xmid.n1) v(xmid.run) v(pd3) v(out3) v(xhigh.n1) v(xhigh.run)
.endc
.end
