frost-drive wake-up after 20 ms of power-down, 1.25 V held on 200 pF

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* pd rises at 5 us and falls 20 ms later, 10 ns edges through 1 kOhm
VPD pdsrc 0 pwl(0 0 5u 0 5.01u {vdd} 20.005m {vdd} 20.00501m 0)

* load_range low through 1 kOhm, the 200 pF range
VRANGE rangesrc 0 0
RPD pdsrc pd 1k

VIN src 0 1.25
RIN src inp 1k

RRANGE rangesrc load_range 1k
XDUT vdd 0 ibias inp out out pd load_range frost_drive
CL out 0 200p

* Nothing moves while asleep, so the step may grow to 2 us there; the edges
* and the wake-up still get the short steps that they need.
.options method=gear reltol=1e-4
.control
save v(pd) v(out) v(xdut.n1) v(xdut.n2) v(xdut.run)
tran 50n 20.01m 0 2u
set wr_singlescale
set wr_vecnames
wrdata wake_long.txt v(pd) v(out) v(xdut.n1) v(xdut.n2) v(xdut.run)
.endc
.end
