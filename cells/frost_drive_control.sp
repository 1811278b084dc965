* frost-drive power-down, supply-ready and release control
.subckt frost_drive_control vdd vss vbp vbn pd pdb run runb n1 inp load_range range_on range_onb
* pdb, for the vbp clamp and the bound
XMI1 pdb pd vdd vdd sg13_hv_pmos w=2u l=0.45u
XMI2 pdb pd vss vss sg13_hv_nmos w=1u l=0.45u

* supply ready: a quarter-scale tail and a dense copy of a pair device on inp
* a tenth of M11's current at M11's density, so it leaves triode as M11 does
XMV1 vrt vbp vdd vdd sg13_hv_pmos w=2.5u l=1u
* forty times the pair's density with its well on vdd, so it releases with about
* 0.2 V of margin for the pair; a well on vrt would load that 2.5 uA node with its
* junctions and starve the copy in the simulator's continuation from large shunts
XMV2 vcp inp vrt vdd sg13_hv_pmos w=1u l=2.1u
XMV3 vcp vcp vss vss sg13_hv_nmos w=1u l=2u
* short is high while the copy passes less than the 2 uA of XMV5, so the pair has
* about 0.2 V of margin at release. A starved node reads as ready, so the simulator's
* continuation from large shunts stays ready.
XMV4 short vcp vss vss sg13_hv_nmos w=1u l=2u
XMV5 short vbp vdd vdd sg13_hv_pmos w=1u l=1u
* low while pd is high, when the bias is off and short would float
XMV6 short pd vss vss sg13_hv_nmos w=1u l=0.45u
XMV7 rdy short vdd vdd sg13_hv_pmos w=1u l=0.45u
XMV8 rdy short vss vss sg13_hv_nmos w=1u l=0.45u

* release delay: dlyn held at vdd while pd is high or the supply is short, then
* run follows 180 ns after it lets go. Done is dlyn low, again the starved state.
* the copy's 2.5 uA, so the delay runs only while the supply is ready and never
* below the pMOS bias at power-up
XMD1 dlyn vcp vss vss sg13_hv_nmos w=1u l=2u
* refill the delay in a few ns when pd rises or the supply drops, so the output stage stops first
XMD2 dlyn pdb vdd vdd sg13_hv_pmos w=1u l=0.45u
XMD4 dlyn rdy vdd vdd sg13_hv_pmos w=1u l=0.45u
* 100 um2 of gate to vdd, about 0.45 pF; it also lifts dlyn with vdd at power-up
XMD3 vdd dlyn vdd vdd sg13_hv_pmos w=10u l=10u

* squares the slow delay ramp, so that runb opens the tail and the bound's
* pull-down within a few ns of run rising
XMS1 done dlyn vdd vdd sg13_hv_pmos w=1u l=0.45u
XMS2 done dlyn vss vss sg13_hv_nmos w=1u l=0.45u
* 16 um2 of gate, about 40 fF, so that done switches in about a nanosecond as the slow
* ramp crosses the threshold; without it run flips in picoseconds and the kit's step
* control stops
XMS3 vss done vss vss sg13_hv_nmos w=4u l=4u

* run, high when the output stage and the pair's tail may drive
XMI3 runb done vdd vdd sg13_hv_pmos w=1u l=0.45u
XMI4 runb done vss vss sg13_hv_nmos w=1u l=0.45u
* drives the 0.3 pF of M10's and M7's switches in a few ns
XMI5 run runb vdd vdd sg13_hv_pmos w=8u l=0.45u
XMI6 run runb vss vss sg13_hv_nmos w=4u l=0.45u

* bound on n1 while the bias is up and run is low
* one pMOS unit, 10 uA, two fifths of M6 at M6's length and source; 10 uA, not 5,
* so that n1 settles at the bound within the delay after a long sleep
XMB3 bsa vbp vdd vdd sg13_hv_pmos w=10u l=1u
* the reference only while pd and run are both low; on the drain side, so that
* their drop leaves XMB3's current as it is
XMB1 bsb run bsa vdd sg13_hv_pmos w=1u l=0.45u
XMB2 vgu pd bsb vdd sg13_hv_pmos w=1u l=0.45u
* level shift for the follower, its copy below
XMB4 vgu vgu ref vss sg13_hv_nmos w=8u l=1u
* M5 at 1.12 times its density, so ref sits about 10 mV above n1's rest
XMB5 ref ref vss vss sg13_hv_nmos w=25u l=1u ng=2
* pull-up onto n1, a copy of XMB4; sources 10 uA at ref and far more below it
XMB6 vdd vgu n1 vss sg13_hv_nmos w=8u l=1u
* pull-down from n1, a copy of XMB5 made a diode by two switches; its gate is about 0.12 pF on n1
XMB7 bd n1 vss vss sg13_hv_nmos w=25u l=1u ng=2
XMB8 n1 runb be vss sg13_hv_nmos w=1u l=0.45u
XMB9 be pdb bd vss sg13_hv_nmos w=1u l=0.45u
* the follower off once run rises or pd is high
XMB10 vgu run vss vss sg13_hv_nmos w=1u l=0.45u
XMB11 vgu pd vss vss sg13_hv_nmos w=1u l=0.45u

* 500 pF range: the output sections only with run and load_range both high
* range_onb drives XMS9B, M9b's pMOS source switch, about 0.3 pF of gate
XMR1 range_onb load_range vdd vdd sg13_hv_pmos w=4u l=0.45u
XMR2 range_onb run vdd vdd sg13_hv_pmos w=4u l=0.45u
XMR3 range_onb run rstack vss sg13_hv_nmos w=4u l=0.45u
XMR4 rstack load_range vss vss sg13_hv_nmos w=4u l=0.45u
* range_on drives M10b's switch, a copy of M10's
XMR5 range_on range_onb vdd vdd sg13_hv_pmos w=8u l=0.45u
XMR6 range_on range_onb vss vss sg13_hv_nmos w=4u l=0.45u
.ends frost_drive_control
