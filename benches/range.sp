frost-drive load_range switched high and low again, 1.25 V held on 200 pF and on 500 pF

VDD vdd 0 {vdd}

* pd held low through 1 kOhm
VPD pdsrc 0 0

* load_range rises at 5 us and falls at 10 us, 10 ns edges through 1 kOhm
VRANGE rangesrc 0 pwl(0 0 5u 0 5.01u {vdd} 10u {vdd} 10.01u 0)

* one buffer on each load, each with its own reference, pd and load_range resistors
IBIAS1 vdd ibias1 10u
VIN1 src1 0 1.25
RIN1 src1 inp1 1k
RPD1 pdsrc pd1 1k
RRANGE1 rangesrc load_range1 1k
X200P vdd 0 ibias1 inp1 out1 out1 pd1 load_range1 frost_drive
CL1 out1 0 200p

IBIAS2 vdd ibias2 10u
VIN2 src2 0 1.25
RIN2 src2 inp2 1k
RPD2 pdsrc pd2 1k
RRANGE2 rangesrc load_range2 1k
X500P vdd 0 ibias2 inp2 out2 out2 pd2 load_range2 frost_drive
CL2 out2 0 500p

.options method=gear reltol=1e-4
.control
save v(load_range1) v(out1) v(x200p.n1) v(x200p.n2) v(x200p.g8) v(load_range2) v(out2) v(x500p.n1) v(x500p.n2) v(x500p.g8)
tran 10n 15u 0 0.1u
set wr_singlescale
set wr_vecnames
wrdata range.txt v(load_range1) v(out1) v(x200p.n1) v(x200p.n2) v(x200p.g8) v(load_range2) v(out2) v(x500p.n1) v(x500p.n2) v(x500p.g8)
.endc
.end
