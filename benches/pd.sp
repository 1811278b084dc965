frost-drive power-down: entry, droop over 100 us and supply current with pd high

VDD vdd 0 {vdd}

* reference current from a source of its own, so that the vdd pin carries only
* the core; in power-down the vbn clamp takes this current to vss
VREF ref 0 {vdd}
IBIAS ref ibias 10u

VIN src 0 1.25
RIN src inp 1k

* pd rises at 10 us and stays high, 10 ns edge through 1 kOhm
VPD pdsrc 0 pwl(0 0 10u 0 10.01u {vdd})

* load_range low through 1 kOhm, the 200 pF range
VRANGE rangesrc 0 0
RPD pdsrc pd 1k

RRANGE rangesrc load_range 1k
XDUT vdd 0 ibias inp out out pd load_range frost_drive
CL out 0 200p

.options method=gear reltol=1e-4
.control
save i(vdd) i(vref) v(out) v(xdut.n1) v(xdut.g8)
* nothing moves while asleep, so the step may grow to 1 us there
tran 50n 112u 0 1u

* largest move in the 2 us after pd rises
meas tran held avg v(out) from=8u to=10u
meas tran entry_high max v(out) from=10u to=12u
meas tran entry_low min v(out) from=10u to=12u
let pd_entry_mv = 1e3*max(entry_high - held, held - entry_low)
print pd_entry_mv

* the next 100 us
meas tran out_start find v(out) at=12u
meas tran out_end find v(out) at=112u
let pd_droop_mv = 1e3*abs(out_end - out_start)
print pd_droop_mv

* idle currents with pd high, as magnitudes
meas tran vdd_pd avg i(vdd) from=62u to=112u
meas tran ref_pd avg i(vref) from=62u to=112u
let pd_idd_ua = 1e6*abs(vdd_pd)
let pd_ibias_ua = 1e6*abs(ref_pd)
print pd_idd_ua pd_ibias_ua

* n1 is left free and must keep its rest, g8 must sit at vdd
meas tran n1_held avg v(xdut.n1) from=8u to=10u
meas tran n1_entered find v(xdut.n1) at=12u
meas tran n1_end find v(xdut.n1) at=112u
let pd_n1_entry_mv = 1e3*(n1_entered - n1_held)
let pd_n1_droop_mv = 1e3*(n1_end - n1_entered)
meas tran g8_asleep avg v(xdut.g8) from=62u to=112u
let pd_g8_v = g8_asleep
print pd_n1_entry_mv pd_n1_droop_mv pd_g8_v
.endc
.end
