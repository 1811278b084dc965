* frost-drive voltage buffer
.subckt frost_drive_follower vdd vss vbp n2 fol
* source, one pMOS unit, 10 uA so the follower recovers fast after a falling edge
XM14 fol vbp vdd vdd sg13_hv_pmos w=10u l=1u ng=2
* W/L = 4 sets rv = 1/gm13 near 20 kOhm, a quarter below the cancellation value,
* which lifts the n2 pole; bulk on source for unity gain
XM13 vss n2 fol fol sg13_hv_pmos w=4u l=1u
.ends frost_drive_follower
