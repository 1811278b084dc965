frost-drive in an integrator's plain deck: operating point and loop gain

* pd and load_range, overridden by signoff where a row sets them
.param pd_high=0 range_high=0

* supply, and the reference from a source of its own so that the vdd pin carries only the core
VDD vdd 0 {vdd}
VREF ref 0 {vdd}
IBIAS ref ibias 10u

* pd and load_range held through 1 kOhm
VPD pdsrc 0 {pd_high*vdd}
RPD pdsrc pd 1k
VRANGE rangesrc 0 {range_high*vdd}
RRANGE rangesrc load_range 1k

VIN src 0 1.25
RIN src inp 1k

XDUT vdd 0 ibias inp inn out pd load_range frost_drive
CL out 0 200p

* loop closed at DC, AC injected in series at inn as in the loop bench
VSTIM inn out dc 0 ac 1

* the kit's models and these options only: no optran, trtol, nodeset or ic
.options method=gear reltol=1e-4
.control
op
let op_out_v = v(out)
let op_in_v = v(src)
let op_pd_v = v(pd)
let op_vdd_v = v(vdd)
let op_idd_ua = -1e6*i(vdd)
print op_out_v op_in_v op_pd_v op_vdd_v op_idd_ua

save v(out) v(inn)
ac dec 40 10m 10G
let loop = -v(out)/v(inn)
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop
.endc
.end
