frost-drive input-referred noise, unity gain

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* pd held low through 1 kOhm, as a converter drives it
VPD pdsrc 0 0

* load_range low through 1 kOhm, the 200 pF range
VRANGE rangesrc 0 0

* the 1 kOhm source resistance stays in, about 4 nV/rtHz of the total
VIN src 0 dc 1.25 ac 1
RIN src inp 1k

RPD pdsrc pd 1k
RRANGE rangesrc load_range 1k
XDUT vdd 0 ibias inp out out pd load_range frost_drive_twin
CL out 0 200p

.control
* one point at 100 kHz, since meas does not read noise plots
noise v(out) VIN lin 1 100k 100k
setplot noise1
let vn_100k_nv = inoise_spectrum*1e9
print vn_100k_nv

* spectrum for the datasheet plot; the one-point analysis above makes no
* integrated plot, so this spectrum lands in noise2
noise v(out) VIN dec 10 10 100meg
setplot noise2
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
