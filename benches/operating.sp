frost-drive operating point at 1.25 V, unity gain

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

VIN src 0 1.25
RIN src inp 1k

XDUT vdd 0 ibias inp out out frost_drive
CL out 0 200p

.control
op

* transconductances of the sizing equations
let gm1_ua_v = 1e6*@n.xdut.xinput.xm2.nsg13_hv_pmos[gm]
let gm2_ua_v = 1e6*@n.xdut.xgain.xm5.nsg13_hv_nmos[gm]
let gm3_ma_v = 4e3*@n.xdut.xoutput.xm7.nsg13_hv_nmos[gm]
let gm10_ma_v = 1e3*@n.xdut.xoutput.xm10.nsg13_hv_nmos[gm]
let rv_kohm = 1e-3/@n.xdut.xfollower.xm13.nsg13_hv_pmos[gm]
print gm1_ua_v gm2_ua_v gm3_ma_v gm10_ma_v rv_kohm

* branch currents
let tail_ua = 1e6*abs(@n.xdut.xinput.xm11.nsg13_hv_pmos[ids])
let m5_ua = 1e6*abs(@n.xdut.xgain.xm5.nsg13_hv_nmos[ids])
let m7_ua = 1e6*abs(@n.xdut.xoutput.xm7.nsg13_hv_nmos[ids])
let m9_ua = 1e6*abs(@n.xdut.xoutput.xm9.nsg13_hv_pmos[ids])
let m14_ua = 1e6*abs(@n.xdut.xfollower.xm14.nsg13_hv_pmos[ids])
print tail_ua m5_ua m7_ua m9_ua m14_ua

* rest levels
let n1_v = v(xdut.n1)
let n2_v = v(xdut.n2)
let fol_v = v(xdut.fol)
print n1_v n2_v fol_v
.endc
.end
