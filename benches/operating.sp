frost-drive operating points at 1.0, 1.25 and 1.5 V

VDD vdd 0 {vdd}

* pd held low through 1 kOhm, as a converter drives it
VPD pdsrc 0 0

* load_range low through 1 kOhm, the 200 pF range
VRANGE rangesrc 0 0

* one buffer at each end of the input range and one at mid-range
IBIAS1 vdd ibias1 10u
VIN1 src1 0 1.0
RIN1 src1 inp1 1k
RPD1 pdsrc pd1 1k
RRANGE1 rangesrc load_range1 1k
XLOW vdd 0 ibias1 inp1 out1 out1 pd1 load_range1 frost_drive_twin
CL1 out1 0 200p

IBIAS2 vdd ibias2 10u
VIN2 src2 0 1.5
RIN2 src2 inp2 1k
RPD2 pdsrc pd2 1k
RRANGE2 rangesrc load_range2 1k
XHIGH vdd 0 ibias2 inp2 out2 out2 pd2 load_range2 frost_drive_twin
CL2 out2 0 200p

IBIAS3 vdd ibias3 10u
VIN3 src3 0 1.25
RIN3 src3 inp3 1k
RPD3 pdsrc pd3 1k
RRANGE3 rangesrc load_range3 1k
XMID vdd 0 ibias3 inp3 out3 out3 pd3 load_range3 frost_drive_twin
CL3 out3 0 200p

.control
op

* vds less vdsat, as magnitudes, for the tail, the pair and the follower source
let tail_low = abs(@n.xlow.xinput.xm11.nsg13_hv_pmos[vds]) - abs(@n.xlow.xinput.xm11.nsg13_hv_pmos[vdss])
let tail_high = abs(@n.xhigh.xinput.xm11.nsg13_hv_pmos[vds]) - abs(@n.xhigh.xinput.xm11.nsg13_hv_pmos[vdss])
let pair_low = min(abs(@n.xlow.xinput.xm1.nsg13_hv_pmos[vds]) - abs(@n.xlow.xinput.xm1.nsg13_hv_pmos[vdss]), abs(@n.xlow.xinput.xm2.nsg13_hv_pmos[vds]) - abs(@n.xlow.xinput.xm2.nsg13_hv_pmos[vdss]))
let pair_high = min(abs(@n.xhigh.xinput.xm1.nsg13_hv_pmos[vds]) - abs(@n.xhigh.xinput.xm1.nsg13_hv_pmos[vdss]), abs(@n.xhigh.xinput.xm2.nsg13_hv_pmos[vds]) - abs(@n.xhigh.xinput.xm2.nsg13_hv_pmos[vdss]))
let follower_low = abs(@n.xlow.xfollower.xm14.nsg13_hv_pmos[vds]) - abs(@n.xlow.xfollower.xm14.nsg13_hv_pmos[vdss])
let follower_high = abs(@n.xhigh.xfollower.xm14.nsg13_hv_pmos[vds]) - abs(@n.xhigh.xfollower.xm14.nsg13_hv_pmos[vdss])
let tail_margin_v = min(tail_low, tail_high)
let pair_margin_v = min(pair_low, pair_high)
let follower_margin_v = min(follower_low, follower_high)
let saturation_margin_v = min(min(tail_margin_v, pair_margin_v), follower_margin_v)
print tail_margin_v pair_margin_v follower_margin_v saturation_margin_v

* tail overdrive at the top of the range
let tail_overdrive_v = abs(@n.xhigh.xinput.xm11.nsg13_hv_pmos[vgs]) - abs(@n.xhigh.xinput.xm11.nsg13_hv_pmos[vth])
print tail_overdrive_v

* transconductances of the sizing equations; gm2 and gm3 come from the stage3 bench
let gm1_ua_v = 1e6*@n.xmid.xinput.xm2.nsg13_hv_pmos[gm]
let gm10_ma_v = 1e3*@n.xmid.xoutput.xm10.nsg13_hv_nmos[gm]
let rv_kohm = 1e-3/@n.xmid.xfollower.xm13.nsg13_hv_pmos[gm]
print gm1_ua_v gm10_ma_v rv_kohm

* branch currents
let tail_ua = 1e6*abs(@n.xmid.xinput.xm11.nsg13_hv_pmos[ids])
let m5_ua = 1e6*abs(@n.xmid.xgain.xm5.nsg13_hv_nmos[ids])
let m7_ua = 1e6*abs(@n.xmid.xoutput.xm7.nsg13_hv_nmos[ids])
let m9_ua = 1e6*abs(@n.xmid.xoutput.xm9.nsg13_hv_pmos[ids])
let m14_ua = 1e6*abs(@n.xmid.xfollower.xm14.nsg13_hv_pmos[ids])
print tail_ua m5_ua m7_ua m9_ua m14_ua

* rest levels
let n1_v = v(xmid.n1)
let n2_v = v(xmid.n2)
let fol_v = v(xmid.fol)
print n1_v n2_v fol_v
.endc
.end
