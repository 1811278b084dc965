frost-drive input-referred noise, unity gain

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* the 1 kOhm source resistance stays in, about 4 nV/rtHz of the total
VIN src 0 dc 1.25 ac 1
RIN src inp 1k

XDUT vdd 0 ibias inp out out frost_drive
CL out 0 200p

.control
noise v(out) VIN dec 20 1k 10meg
setplot noise1
meas noise vn_100k find inoise_spectrum at=100k
let vn_100k_nv = vn_100k*1e9
print vn_100k_nv
.endc
.end
