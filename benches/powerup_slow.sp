frost-drive power-up on a 100 us supply ramp with pd low, and the supply falling again

* up from zero in 100 us, held, and down to 1 V over the next 100 us
VDD vdd 0 pwl(0 0 100u {vdd} 200u {vdd} 300u 1.0)

* pd held low through 1 kOhm, as a converter drives it
VPD pdsrc 0 0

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

* The 100 us ramp crosses the detector's threshold so slowly that its inverters sit
* in their high-gain region, where the kit's step control stops at three corners; the
* tighter truncation-error factor and steps held to 0.2 us carry it through.
.options method=gear reltol=1e-4 trtol=1
.control
save v(vdd) v(out1) v(xlow.n1) v(xlow.run) v(out2) v(xmid.n1) v(xmid.run) v(out3) v(xhigh.n1) v(xhigh.run)
tran 20n 300u 0 0.2u
set wr_singlescale
set wr_vecnames
wrdata powerup_slow.txt v(vdd) v(out1) v(xlow.n1) v(xlow.run) v(out2) v(xmid.n1) v(xmid.run) v(out3) v(xhigh.n1) v(xhigh.run)
.endc
.end
