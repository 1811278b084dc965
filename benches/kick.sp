frost-drive recovery from a 2.5 pC charge kick, either sign, 1.25 V held on 200 pF

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* pd held low through 1 kOhm, as a converter drives it
VPD pdsrc 0 0

* load_range low through 1 kOhm, the 200 pF range
VRANGE rangesrc 0 0
RPD pdsrc pd 1k

VIN src 0 1.25
RIN src inp 1k

RRANGE rangesrc load_range 1k
XDUT vdd 0 ibias inp out out pd load_range frost_drive
CL out 0 200p

* a converter's sampling capacitor: 0.5 mA for 5 ns, 1 ns edges, drawn at 10 us
* and returned at 20 us
IKICK out 0 pwl(0 0 10u 0 10.001u 0.5m 10.005u 0.5m 10.006u 0 20u 0 20.001u -0.5m 20.005u -0.5m 20.006u 0)

* the 0.1 mV band needs a tighter tolerance than the other benches
.options method=gear reltol=1e-6
.control
save v(out)
tran 1n 30u 0 20n
set wr_singlescale
set wr_vecnames
wrdata kick.txt v(out)
.endc
.end
