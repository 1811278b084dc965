* frost-drive second stage
.subckt frost_drive_gain vdd vss vbp n1 n2
* W/L = 70 puts gm/ID near 16, so gm2 is above 400 uA/V at 25 uA
* L = 1 um and ten fingers keep the drain on n2 small
XM5 n2 n1 vss vss sg13_hv_nmos w=70u l=1u ng=10
* source, 2.5 pMOS units; an even finger count shares the drain on n2
XM6 n2 vbp vdd vdd sg13_hv_pmos w=25u l=1u ng=4
.ends frost_drive_gain
