* frost-drive bias mirror
.subckt frost_drive_bias vdd vss vbn vbp pd pdb
* nMOS reference diode, takes the 10 uA from the ibias pin
* L = 2 um for matching with the keeper and a modest vbn at ss_cold
XMB1 vbn vbn vss vss sg13_hv_nmos w=10u l=2u ng=2
* pMOS branch, 10 uA, one unit of every pMOS source
XMB2 vbp vbn vss vss sg13_hv_nmos w=10u l=2u ng=2
* pMOS unit W/L = 10 keeps overdrive near 0.2 V at 10 uA
* L = 1 um keeps the drain of M6 small on n2
XMB3 vbp vbp vdd vdd sg13_hv_pmos w=10u l=1u ng=2

* power-down clamps
* takes the reference current that still flows into ibias, vbn a few mV above vss
XMC1 vbn pd vss vss sg13_hv_nmos w=2u l=0.45u
* every pMOS source off
XMC2 vbp pdb vdd vdd sg13_hv_pmos w=2u l=0.45u
.ends frost_drive_bias
