frost-drive loop gain, unity gain, 200 pF

* supply and reference
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* input at mid-range through the source resistance
VIN src 0 1.25
RIN src inp 1k

* loop broken at inn: DC closes through LB, AC enters through CB
XDUT vdd 0 ibias inp inn out frost_drive
CL out 0 200p
LB out inn 1G
CB inn stim 1
VSTIM stim 0 dc 0 ac 1

.control
save v(out) v(inn) v(xdut.n2) v(xdut.xoutput.g8)
ac dec 40 10m 10G

* return ratio, positive at DC
let loop = -v(out)/v(inn)

* mirror gate-node pole from g8 against n2
let mirror = abs(v(xdut.xoutput.g8)/v(xdut.n2))
let mirror_low = mirror[0]
meas ac mirror_pole when mirror=0.70710678*mirror_low
let mirror_pole_mhz = mirror_pole/1e6
print mirror_pole_mhz

set wr_singlescale
set wr_vecnames
wrdata loop.txt loop
.endc
.end
