frost-drive step response, 1.0 V to 1.5 V and back, 200 pF

* load, overridden by signoff where a row sets it
.param cload=200p range_high=0

* supply and reference
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* pd held low through 1 kOhm, as a converter drives it
VPD pdsrc 0 0

* load_range through 1 kOhm, low for the 200 pF range unless a row sets it
VRANGE rangesrc 0 {range_high*vdd}

* 0.5 V steps with 10 ns edges through 1 kOhm
VIN src 0 pwl(0 1.0 1u 1.0 1.01u 1.5 3u 1.5 3.01u 1.0 5u 1.0)
RIN src inp 1k

RPD pdsrc pd 1k
RRANGE rangesrc load_range 1k
XDUT vdd 0 ibias inp out out pd load_range frost_drive
CL out 0 {cload}

.options method=gear reltol=1e-4
.control
save v(src) v(out) v(xdut.n1) v(xdut.n2) v(xdut.fol)
tran 1n 5u
set wr_singlescale
set wr_vecnames
wrdata step.txt v(src) v(out) v(xdut.n1) v(xdut.n2) v(xdut.fol)
.endc
.end
