frost-drive loop gain, unity gain, 200 pF

* load and input level, overridden by signoff where a row sets them
.param cload=200p vin=1.25 range_high=0

* supply and reference
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* pd held low through 1 kOhm, as a converter drives it
VPD pdsrc 0 0

* load_range through 1 kOhm, low for the 200 pF range unless a row sets it
VRANGE rangesrc 0 {range_high*vdd}

* input through the source resistance
VIN src 0 {vin}
RIN src inp 1k

RPD pdsrc pd 1k
RRANGE rangesrc load_range 1k
XDUT vdd 0 ibias inp inn out pd load_range frost_drive
CL out 0 {cload}

* loop closed at DC, AC injected in series at inn; the pair's gate loads out by
* well under 1% of the 200 pF, so this reads the broken loop's return ratio
VSTIM inn out dc 0 ac 1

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
