frost-drive noise of every device at 100 kHz, unity gain

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* pd held low through 1 kOhm, as a converter drives it
VPD pdsrc 0 0

* load_range low through 1 kOhm, the 200 pF range
VRANGE rangesrc 0 0

VIN src 0 dc 1.25 ac 1
RIN src inp 1k

RPD pdsrc pd 1k
RRANGE rangesrc load_range 1k
XDUT vdd 0 ibias inp out out pd load_range frost_drive_twin
CL out 0 200p

* ngspice refuses .noise under KLU, so the solver is named here in case a
* start-up file or the header ever selects KLU.
.option sparse

.control
* gain from the source to the output
ac lin 1 100k 100k
let gain_100k = abs(v(out))
print gain_100k

* the last argument gives every noise generator's share at each point
noise v(out) VIN lin 1 100k 100k 1
setplot noise1
echo noise table begins
print all
echo noise table ends
.endc
.end
