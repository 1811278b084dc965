frost-drive operating point of the offset budget, unity gain at 1.25 V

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

* Copies of M1, M3, M5 and M6 outside the loop, as drawn, 10 nm longer and
* 100 nm wider. Their gate and drain sources are set to the twin's own bias
* after the first op, so that the drain current's sensitivity to W and L
* includes the threshold's roll-off with L. M2 and M4 take the figures of
* their partners, whose bias differs only by n1 less d1.
VG1 g1 0 0
VD1 d1 0 0
VD1L d1l 0 0
VD1W d1w 0 0
XC1 d1 g1 0 0 sg13_hv_pmos w=60u l=0.7u ng=6
XC1L d1l g1 0 0 sg13_hv_pmos w=60u l=0.71u ng=6
XC1W d1w g1 0 0 sg13_hv_pmos w=60.1u l=0.7u ng=6

VG3 g3 0 0
VD3 d3 0 0
VD3L d3l 0 0
VD3W d3w 0 0
XC3 d3 g3 0 0 sg13_hv_nmos w=48u l=1.7u ng=4
XC3L d3l g3 0 0 sg13_hv_nmos w=48u l=1.71u ng=4
XC3W d3w g3 0 0 sg13_hv_nmos w=48.1u l=1.7u ng=4

VG5 g5 0 0
VD5 d5 0 0
VD5L d5l 0 0
VD5W d5w 0 0
XC5 d5 g5 0 0 sg13_hv_nmos w=70u l=1u ng=10
XC5L d5l g5 0 0 sg13_hv_nmos w=70u l=1.01u ng=10
XC5W d5w g5 0 0 sg13_hv_nmos w=70.1u l=1u ng=10

VG6 g6 0 0
VD6 d6 0 0
VD6L d6l 0 0
VD6W d6w 0 0
XC6 d6 g6 0 0 sg13_hv_pmos w=25u l=1u ng=4
XC6L d6l g6 0 0 sg13_hv_pmos w=25u l=1.01u ng=4
XC6W d6w g6 0 0 sg13_hv_pmos w=25.1u l=1u ng=4

* The copies' currents are the devices' own, since the sources' currents at the end of
* that transient still carry charging current.
.control
op

* systematic offset
let vos_mv = 1e3*(v(out) - v(src))
print vos_mv

* twin devices; PSP gives pMOS voltages as magnitudes
let m1_gm = @n.xdut.xinput.xm1.nsg13_hv_pmos[gm]
let m1_id = @n.xdut.xinput.xm1.nsg13_hv_pmos[ids]
let m1_gds = @n.xdut.xinput.xm1.nsg13_hv_pmos[gds]
let m1_vgs = @n.xdut.xinput.xm1.nsg13_hv_pmos[vgs]
let m1_vds = @n.xdut.xinput.xm1.nsg13_hv_pmos[vds]
let m1_w = @n.xdut.xinput.xm1.nsg13_hv_pmos[w]
let m1_l = @n.xdut.xinput.xm1.nsg13_hv_pmos[l]
let m1_ng = @n.xdut.xinput.xm1.nsg13_hv_pmos[nf]
print m1_gm m1_id m1_gds m1_vgs m1_vds m1_w m1_l m1_ng

let m2_gm = @n.xdut.xinput.xm2.nsg13_hv_pmos[gm]
let m2_id = @n.xdut.xinput.xm2.nsg13_hv_pmos[ids]
let m2_gds = @n.xdut.xinput.xm2.nsg13_hv_pmos[gds]
let m2_vgs = @n.xdut.xinput.xm2.nsg13_hv_pmos[vgs]
let m2_vds = @n.xdut.xinput.xm2.nsg13_hv_pmos[vds]
let m2_w = @n.xdut.xinput.xm2.nsg13_hv_pmos[w]
let m2_l = @n.xdut.xinput.xm2.nsg13_hv_pmos[l]
let m2_ng = @n.xdut.xinput.xm2.nsg13_hv_pmos[nf]
print m2_gm m2_id m2_gds m2_vgs m2_vds m2_w m2_l m2_ng

let m3_gm = @n.xdut.xinput.xm3.nsg13_hv_nmos[gm]
let m3_id = @n.xdut.xinput.xm3.nsg13_hv_nmos[ids]
let m3_gds = @n.xdut.xinput.xm3.nsg13_hv_nmos[gds]
let m3_vgs = @n.xdut.xinput.xm3.nsg13_hv_nmos[vgs]
let m3_vds = @n.xdut.xinput.xm3.nsg13_hv_nmos[vds]
let m3_w = @n.xdut.xinput.xm3.nsg13_hv_nmos[w]
let m3_l = @n.xdut.xinput.xm3.nsg13_hv_nmos[l]
let m3_ng = @n.xdut.xinput.xm3.nsg13_hv_nmos[nf]
print m3_gm m3_id m3_gds m3_vgs m3_vds m3_w m3_l m3_ng

let m4_gm = @n.xdut.xinput.xm4.nsg13_hv_nmos[gm]
let m4_id = @n.xdut.xinput.xm4.nsg13_hv_nmos[ids]
let m4_gds = @n.xdut.xinput.xm4.nsg13_hv_nmos[gds]
let m4_vgs = @n.xdut.xinput.xm4.nsg13_hv_nmos[vgs]
let m4_vds = @n.xdut.xinput.xm4.nsg13_hv_nmos[vds]
let m4_w = @n.xdut.xinput.xm4.nsg13_hv_nmos[w]
let m4_l = @n.xdut.xinput.xm4.nsg13_hv_nmos[l]
let m4_ng = @n.xdut.xinput.xm4.nsg13_hv_nmos[nf]
print m4_gm m4_id m4_gds m4_vgs m4_vds m4_w m4_l m4_ng

let m5_gm = @n.xdut.xgain.xm5.nsg13_hv_nmos[gm]
let m5_id = @n.xdut.xgain.xm5.nsg13_hv_nmos[ids]
let m5_gds = @n.xdut.xgain.xm5.nsg13_hv_nmos[gds]
let m5_vgs = @n.xdut.xgain.xm5.nsg13_hv_nmos[vgs]
let m5_vds = @n.xdut.xgain.xm5.nsg13_hv_nmos[vds]
let m5_w = @n.xdut.xgain.xm5.nsg13_hv_nmos[w]
let m5_l = @n.xdut.xgain.xm5.nsg13_hv_nmos[l]
let m5_ng = @n.xdut.xgain.xm5.nsg13_hv_nmos[nf]
print m5_gm m5_id m5_gds m5_vgs m5_vds m5_w m5_l m5_ng

let m6_gm = @n.xdut.xgain.xm6.nsg13_hv_pmos[gm]
let m6_id = @n.xdut.xgain.xm6.nsg13_hv_pmos[ids]
let m6_gds = @n.xdut.xgain.xm6.nsg13_hv_pmos[gds]
let m6_vgs = @n.xdut.xgain.xm6.nsg13_hv_pmos[vgs]
let m6_vds = @n.xdut.xgain.xm6.nsg13_hv_pmos[vds]
let m6_w = @n.xdut.xgain.xm6.nsg13_hv_pmos[w]
let m6_l = @n.xdut.xgain.xm6.nsg13_hv_pmos[l]
let m6_ng = @n.xdut.xgain.xm6.nsg13_hv_pmos[nf]
print m6_gm m6_id m6_gds m6_vgs m6_vds m6_w m6_l m6_ng

* copies at the twin's bias
alter vg1 dc = -m1_vgs
alter vd1 dc = -m1_vds
alter vd1l dc = -m1_vds
alter vd1w dc = -m1_vds
alter vg3 dc = m3_vgs
alter vd3 dc = m3_vds
alter vd3l dc = m3_vds
alter vd3w dc = m3_vds
alter vg5 dc = m5_vgs
alter vd5 dc = m5_vds
alter vd5l dc = m5_vds
alter vd5w dc = m5_vds
alter vg6 dc = -m6_vgs
alter vd6 dc = -m6_vds
alter vd6l dc = -m6_vds
alter vd6w dc = -m6_vds
op

let m1_copy_id = abs(@n.xc1.nsg13_hv_pmos[ids])
let m1_longer_id = abs(@n.xc1l.nsg13_hv_pmos[ids])
let m1_wider_id = abs(@n.xc1w.nsg13_hv_pmos[ids])
let m1_copy_w = @n.xc1.nsg13_hv_pmos[w]
let m1_copy_l = @n.xc1.nsg13_hv_pmos[l]
let m1_copy_ng = @n.xc1.nsg13_hv_pmos[nf]
let m1_longer_l = @n.xc1l.nsg13_hv_pmos[l]
let m1_wider_w = @n.xc1w.nsg13_hv_pmos[w]
print m1_copy_id m1_longer_id m1_wider_id m1_copy_w m1_copy_l m1_copy_ng m1_longer_l m1_wider_w

let m3_copy_id = abs(@n.xc3.nsg13_hv_nmos[ids])
let m3_longer_id = abs(@n.xc3l.nsg13_hv_nmos[ids])
let m3_wider_id = abs(@n.xc3w.nsg13_hv_nmos[ids])
let m3_copy_w = @n.xc3.nsg13_hv_nmos[w]
let m3_copy_l = @n.xc3.nsg13_hv_nmos[l]
let m3_copy_ng = @n.xc3.nsg13_hv_nmos[nf]
let m3_longer_l = @n.xc3l.nsg13_hv_nmos[l]
let m3_wider_w = @n.xc3w.nsg13_hv_nmos[w]
print m3_copy_id m3_longer_id m3_wider_id m3_copy_w m3_copy_l m3_copy_ng m3_longer_l m3_wider_w

let m5_copy_id = abs(@n.xc5.nsg13_hv_nmos[ids])
let m5_longer_id = abs(@n.xc5l.nsg13_hv_nmos[ids])
let m5_wider_id = abs(@n.xc5w.nsg13_hv_nmos[ids])
let m5_copy_w = @n.xc5.nsg13_hv_nmos[w]
let m5_copy_l = @n.xc5.nsg13_hv_nmos[l]
let m5_copy_ng = @n.xc5.nsg13_hv_nmos[nf]
let m5_longer_l = @n.xc5l.nsg13_hv_nmos[l]
let m5_wider_w = @n.xc5w.nsg13_hv_nmos[w]
print m5_copy_id m5_longer_id m5_wider_id m5_copy_w m5_copy_l m5_copy_ng m5_longer_l m5_wider_w

let m6_copy_id = abs(@n.xc6.nsg13_hv_pmos[ids])
let m6_longer_id = abs(@n.xc6l.nsg13_hv_pmos[ids])
let m6_wider_id = abs(@n.xc6w.nsg13_hv_pmos[ids])
let m6_copy_w = @n.xc6.nsg13_hv_pmos[w]
let m6_copy_l = @n.xc6.nsg13_hv_pmos[l]
let m6_copy_ng = @n.xc6.nsg13_hv_pmos[nf]
let m6_longer_l = @n.xc6l.nsg13_hv_pmos[l]
let m6_wider_w = @n.xc6w.nsg13_hv_pmos[w]
print m6_copy_id m6_longer_id m6_wider_id m6_copy_w m6_copy_l m6_copy_ng m6_longer_l m6_wider_w
.endc
.end
