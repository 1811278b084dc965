frost-drive loop gain, unity gain, 200 pF

* load and input level, overridden by signoff where a row sets them
.param cload=200p vin=1.25

* supply and reference
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* pd held low through 1 kOhm, as a converter drives it
VPD pdsrc 0 0

* input through the source resistance
VIN src 0 {vin}
RIN src inp 1k

* loop broken at inn: DC closes through LB, AC enters through CB
RPD pdsrc pd 1k
XDUT vdd 0 ibias inp inn out pd frost_drive
CL out 0 {cload}
LB out inn 1G
CB inn stim 1
VSTIM stim 0 dc 0 ac 1

.control
save v(out) v(inn)
ac dec 40 10m 10G

* return ratio, positive at DC
let loop = -v(out)/v(inn)

set wr_singlescale
set wr_vecnames
wrdata loop.txt loop
.endc
.end
