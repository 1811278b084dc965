* frost-drive power-down control
.subckt frost_drive_control vdd vss vbp pd pdb run n1
* pdb, for the vbp clamp alone
XMI1 pdb pd vdd vdd sg13_hv_pmos w=2u l=0.45u
XMI2 pdb pd vss vss sg13_hv_nmos w=1u l=0.45u

* release delay
* a quarter pMOS unit, 2.5 uA, only once the bias is back
XMD1 dly vbp vdd vdd sg13_hv_pmos w=2.5u l=1u
* empties the delay in a few ns when pd rises, so the output stage stops first
XMD2 dly pd vss vss sg13_hv_nmos w=1u l=0.45u
* 100 um2 of gate, about 0.45 pF: run rises near 180 ns after pd falls, once fol and n1 are back
XMD3 vss dly vss vss sg13_hv_nmos w=10u l=10u

* run, high when the output stage may drive
XMI3 runb dly vdd vdd sg13_hv_pmos w=1u l=0.45u
XMI4 runb dly vss vss sg13_hv_nmos w=1u l=0.45u
* drives the 0.3 pF of M10's and M7's switches in a few ns
XMI5 run runb vdd vdd sg13_hv_pmos w=8u l=0.45u
XMI6 run runb vss vss sg13_hv_nmos w=4u l=0.45u

* n1 pre-charge, active while the bias is up and run is low
* Without it a first power-up leaves n1 at ground, and the output overshoots by
* over 100 mV when run rises; the pull-up starts 80 mV below n1's rest, so it
* stays out of the way of a wake-up from the charged load.
XMR0 ren run vdd vdd sg13_hv_pmos w=1u l=0.45u
* an eighth of a pMOS unit, 1.25 uA
XMR1 vg vbp ren vdd sg13_hv_pmos w=2.5u l=2u
* level shift, four times XMP, so XMP passes tens of nA at n1's rest and 20 uA 0.2 V below
XMR2 vg vg rep vss sg13_hv_nmos w=4u l=1u
* half of M5 at a twentieth of its current, a tenth of its density, 80 mV under n1's rest
XMR3 rep rep vss vss sg13_hv_nmos w=35u l=1u ng=5
XMR4 vg run vss vss sg13_hv_nmos w=1u l=0.45u
* pull-up onto n1, about 2 fF on n1, off once run is high
XMP vdd vg n1 vss sg13_hv_nmos w=1u l=1u
.ends frost_drive_control
