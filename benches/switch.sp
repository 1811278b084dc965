frost-drive source switches of M10 and the 500 pF sections at the peak slewing current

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

* 500 pF range, the sections in by a control cell of their own
VRANGEH rangesrch 0 {vdd}
RRANGEH rangesrch load_rangeh 1k
XCONTROLH vdd 0 vbp vbn pd pdbh runh runbh n1 inp load_rangeh range_onh range_onbh frost_drive_control

* the same 2 mA into out, shared by M10 and M10b
ISLEWH vdd outh 2m
XSINK vdd 0 vbn n1 n2 outh runh g8h range_onh range_onbh frost_drive_output

* 2 mA out of out, sourced by M9 and M9b with n2 at vdd pulling g8 down and M10 off
ISOURCE outs 0 2m
VN1S n1s 0 0
VN2S n2s 0 {vdd}
XSOURCE vdd 0 vbn n1s n2s outs runh g8s range_onh range_onbh frost_drive_output

.control
op
let switch_drop_mv = 1e3*v(xoutput.s10)
print switch_drop_mv

* each section's switch, worse of the two
let sink_drop_mv = 1e3*v(xsink.s10b)
let source_drop_mv = 1e3*(v(vdd)-v(xsource.s9b))
print sink_drop_mv source_drop_mv
if sink_drop_mv > source_drop_mv
  let section_drop_mv = sink_drop_mv
else
  let section_drop_mv = source_drop_mv
end
print section_drop_mv
.endc
.end
