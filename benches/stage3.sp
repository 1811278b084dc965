frost-drive output stage, n2 to out with out held

* range, overridden by signoff where a row sets it
.param range_high=0

VDD vdd 0 {vdd}
IBIAS vdd vbn 10u
XBIAS vdd 0 vbn vbp pd pdb frost_drive_bias

* pd held low through 1 kOhm; the control cell drives the switches as in the buffer
VPD pdsrc 0 0
RPD pdsrc pd 1k
* load_range through 1 kOhm, low for the 200 pF range unless a row sets it
VRANGE rangesrc 0 {range_high*vdd}
RRANGE rangesrc load_range 1k
* the supply-ready copy of the pair sees a mid-range input
VINP inp 0 1.25
XCONTROL vdd 0 vbp vbn pd pdb run runb n1 inp load_range range_on range_onb frost_drive_control

* n1 at its quiescent level from a diode-connected copy of stage 2
XREF vdd 0 vbp n1 n1 frost_drive_gain
* held at AC too, as CC1 holds it in the buffer
CHOLD n1 n1ac 1
VN1AC n1ac 0 dc 0 ac 0

* stage 2 and the follower load n2 as in the buffer
XGAIN vdd 0 vbp n1 n2 frost_drive_gain
XFOLLOWER vdd 0 vbp n2 fol frost_drive_follower
XCC2 n1 fol cap_cmim w=14.1u l=14.1u
XOUTPUT vdd 0 vbn n1 n2 out run g8 range_on range_onb frost_drive_output

* out held at 1.25 V; n2 is driven directly, its DC found below
VN2 n2 0 dc 0.7 ac 1
VHOLD out 0 1.25

.control
* n2 level where the held output takes no current
dc VN2 0.2 1.4 1m
meas dc n2_v when i(vhold)=0
alter VN2 dc = n2_v
ac dec 40 10k 10G

* transconductance n2 to out, and its pole
let gm3 = abs(i(vhold))
let gm3_low = gm3[0]
let gm3_ma_v = gm3_low*1e3
print gm3_ma_v
meas ac mirror_pole when gm3=0.70710678*gm3_low
let mirror_pole_mhz = mirror_pole/1e6
print mirror_pole_mhz

* capacitance on n2 at 1 MHz, wire load excluded
let yn2 = -i(vn2)
let cn2 = imag(yn2)/(2*pi*frequency)
meas ac cn2_1meg find cn2 at=1meg
let cn2_ff = cn2_1meg*1e15
print cn2_ff

* second-stage transconductance, n1 to n2 with n2 held
alter VN2 ac = 0
alter VN1AC ac = 1
ac dec 10 10k 100k
let gm2_ua_v = abs(i(vn2)[0])*1e6
print gm2_ua_v
.endc
.end
