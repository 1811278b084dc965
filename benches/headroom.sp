frost-drive saturation margins at both ends of the input range

VDD vdd 0 {vdd}

* one buffer at each end of the input range
IBIAS1 vdd ibias1 10u
VIN1 src1 0 1.0
RIN1 src1 inp1 1k
XLOW vdd 0 ibias1 inp1 out1 out1 frost_drive
CL1 out1 0 200p

IBIAS2 vdd ibias2 10u
VIN2 src2 0 1.5
RIN2 src2 inp2 1k
XHIGH vdd 0 ibias2 inp2 out2 out2 frost_drive
CL2 out2 0 200p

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
.endc
.end
