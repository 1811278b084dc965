frost-drive input offset, unity gain, one mismatch sample

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* pd held low through 1 kOhm, as a converter drives it
VPD pdsrc 0 0

* load_range low through 1 kOhm, the 200 pF range
VRANGE rangesrc 0 0

VIN src 0 1.25
RIN src inp 1k

RPD pdsrc pd 1k
RRANGE rangesrc load_range 1k
XDUT vdd 0 ibias inp out out pd load_range frost_drive_twin
CL out 0 200p

.control
op
let vos_mv = 1e3*(v(out) - v(src))
print vos_mv
.endc
.end
