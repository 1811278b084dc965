frost-drive output stage, n2 to out with out held

VDD vdd 0 {vdd}
IBIAS vdd vbn 10u
XBIAS vdd 0 vbn vbp frost_drive_bias

* n1 at its quiescent level from a diode-connected copy of stage 2
XREF vdd 0 vbp n1 n1 frost_drive_gain
* held at AC too, as CC1 holds it in the buffer
CHOLD n1 0 1

* stage 2 and the follower load n2 as in the buffer
XGAIN vdd 0 vbp n1 n2 frost_drive_gain
XFOLLOWER vdd 0 vbp n2 fol frost_drive_follower
XCC2 n1 fol cap_cmim w=14.1u l=14.1u
XOUTPUT vdd 0 vbn n1 n2 out frost_drive_output

* out held at 1.25 V: a slow servo sets the DC of n2, AC enters through CB
ESERVO servo 0 hold out 1e3
VHOLD hold 0 1.25
LSERVO servo n2 1G
.nodeset v(n2)=0.7 v(out)=1.25
CB n2 stim 1
VSTIM stim 0 dc 0 ac 1
VSENSE out sink 0
CSINK sink 0 1

.control
op
let n2_v = v(n2)
print n2_v
ac dec 40 10k 10G

* transconductance n2 to out, and its pole
let gm3 = abs(i(vsense))
let gm3_low = gm3[0]
let gm3_ma_v = gm3_low*1e3
print gm3_ma_v
meas ac mirror_pole when gm3=0.70710678*gm3_low
let mirror_pole_mhz = mirror_pole/1e6
print mirror_pole_mhz

* capacitance on n2 at 1 MHz, wire load excluded
let yn2 = -i(vstim)
let cn2 = imag(yn2)/(2*pi*frequency)
meas ac cn2_1meg find cn2 at=1meg
let cn2_ff = cn2_1meg*1e15
print cn2_ff
.endc
.end
