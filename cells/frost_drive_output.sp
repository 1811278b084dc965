* frost-drive output stage
.subckt frost_drive_output vdd vss vbn n1 n2 out run g8 range_on range_onb
* gm3 = 4 gm7 through the mirror, gm7 near 370 uA/V at 25 uA
* short and narrow, since its gate is most of C(n2); its drain sees only the mirror diode
* four 4.5 um fingers put its gate bus level with M5's drain bus in the layout
XM7 g8 n2 s7 vss sg13_hv_nmos w=18u l=0.5u ng=4
* keeper, a quarter of the reference, holds M9 at a tenth of its current
XMK g8 vbn vss vss sg13_hv_nmos w=2.5u l=2u
* 1:4 mirror at L = 0.5 um keeps its gate-node pole far above the unity frequency
XM8 g8 g8 vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2
XM9 out g8 vdd vdd sg13_hv_pmos w=80u l=0.5u ng=8
* pull-down on n1, same length as M5 and four times its width, 100 uA
XM10 out n1 s10 vss sg13_hv_nmos w=280u l=1u ng=40

* power-down switches, all on run
* g8 to vdd turns M8 and M9 off; 4 um holds g8 against the keeper, about 5 fF on g8
XMC3 g8 run vdd vdd sg13_hv_pmos w=4u l=0.45u
* M10 cannot be cut at its gate without moving n1, so its source opens
* 25 mV at 2 mA (tt), 37 mV at ss_hot; its drain adds about 0.2 pF on s10 only
XMS10 s10 run vss vss sg13_hv_nmos w=112u l=0.45u ng=16
* M7 stays off until run, so that n2 cannot pull g8 down while the bias returns
* about 20 Ohm, under 1% of gm7 lost to degeneration
XMS7 s7 run vss vss sg13_hv_nmos w=20u l=0.45u ng=4

* 500 pF range: copies of M9 and M10 on the same gates, cut at their sources, so
* that both ranges share n1's and n2's rest levels and no gate is switched
* M9b's gate sits on g8 in both ranges and lowers the mirror pole by about a third
XM9B out g8 s9b vdd sg13_hv_pmos w=80u l=0.5u ng=8
* about 1.4 pF more on n1 in both ranges
XM10B out n1 s10b vss sg13_hv_nmos w=280u l=1u ng=40
* each shares up to 2 mA of slewing current with M9 or M10: 43 mV across XMS9B
* and 18 mV across XMS10B at ss_hot (switch bench, schematic)
XMS9B s9b range_onb vdd vdd sg13_hv_pmos w=160u l=0.45u ng=16
XMS10B s10b range_on vss vss sg13_hv_nmos w=112u l=0.45u ng=16
* Closing XMS10B pulls s10b down from the 0.36 V it floats at, and M10b's channel
* takes about 70 fC from n1 within a nanosecond, before RC lets CC1 share it. range_on
* rises in the same nanosecond, so 15 fF from it gives that charge back to n1.
XCR n1 range_on cap_cmim w=3.1u l=3.1u
* a trickle into s9b while the section is out, a copy of M8 at a fortieth of its W/L
* (about 0.5 uA): M9b passes it to out, so s9b is held by a conducting channel. Held by
* leakage alone, s9b made the operating point singular at -40 C once gmin stepping
* ended. Off with g8 in power-down, idle once XMS9B closes; about 3 fF of gate on g8.
XMT9B s9b g8 vdd vdd sg13_hv_pmos w=1u l=1u
.ends frost_drive_output
