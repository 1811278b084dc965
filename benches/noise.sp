frost-drive input-referred noise, unity gain

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* the 1 kOhm source resistance stays in, about 4 nV/rtHz of the total
VIN src 0 dc 1.25 ac 1
RIN src inp 1k

XDUT vdd 0 ibias inp out out frost_drive_twin
CL out 0 200p

.control
* one point at 100 kHz, since meas does not read noise plots
noise v(out) VIN lin 1 100k 100k
setplot noise1
let vn_100k_nv = inoise_spectrum*1e9
print vn_100k_nv
.endc
.end
