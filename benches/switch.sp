frost-drive M10's source switch at the peak slewing current

VDD vdd 0 {vdd}
IBIAS vdd vbn 10u
XBIAS vdd 0 vbn vbp pd pdb frost_drive_bias

* pd low through 1 kOhm, so run is high as in the buffer
VPD pdsrc 0 0
RPD pdsrc pd 1k
* load_range low through 1 kOhm, the 200 pF range
VRANGE rangesrc 0 0
RRANGE rangesrc load_range 1k
* the supply-ready copy of the pair sees a mid-range input
VINP inp 0 1.25
XCONTROL vdd 0 vbp vbn pd pdb run runb n1 inp load_range range_on range_onb frost_drive_control

* 2 mA into out, twice the slewing current into 200 pF; M10's gate at vdd so
* that its switch alone sets the drop
ISLEW vdd out 2m
VN1 n1 0 {vdd}
VN2 n2 0 0
XOUTPUT vdd 0 vbn n1 n2 out run g8 range_on range_onb frost_drive_output

.control
op
let switch_drop_mv = 1e3*v(xoutput.s10)
print switch_drop_mv
.endc
.end
