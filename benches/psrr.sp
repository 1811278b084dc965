frost-drive supply rejection, unity gain

VDD vdd 0 dc {vdd} ac 1
IBIAS vdd ibias 10u

* pd held low through 1 kOhm, as a converter drives it
VPD pdsrc 0 0

* load_range low through 1 kOhm, the 200 pF range
VRANGE rangesrc 0 0

VIN src 0 1.25
RIN src inp 1k

RPD pdsrc pd 1k
RRANGE rangesrc load_range 1k
XDUT vdd 0 ibias inp out out pd load_range frost_drive
CL out 0 200p

.control
ac dec 20 100 10meg
let rejection = -db(v(out))
meas ac psrr_10k_db find rejection at=10k

set wr_singlescale
set wr_vecnames
wrdata psrr.txt rejection
.endc
.end
