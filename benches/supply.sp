frost-drive supply current after power-up

* load and range, overridden by signoff where a row sets them
.param cload=200p range_high=0

* supply ramps from zero, reference current from the same rail
VDD vdd 0 pwl(0 0 1u {vdd})
IBIAS vdd ibias 10u

* pd held low through 1 kOhm, as a converter drives it
VPD pdsrc 0 0

* load_range through 1 kOhm, low for the 200 pF range unless a row sets it; it
* follows the ramping supply, as a CMOS level on vdd does
ERANGE rangesrc 0 vdd 0 {range_high}

VIN src 0 1.25
RIN src inp 1k

RPD pdsrc pd 1k
RRANGE rangesrc load_range 1k
XDUT vdd 0 ibias inp out out pd load_range frost_drive
CL out 0 {cload}

.options method=gear reltol=1e-4
.control
save i(vdd) v(out)
tran 10n 30u 0 0.2u
set wr_singlescale
set wr_vecnames
wrdata supply.txt i(vdd)
.endc
.end
