* frost-drive input stage
.subckt frost_drive_input vdd vss vbp runb inp inn n1
* tail, two pMOS units for 20 uA
XM11 td vbp vdd vdd sg13_hv_pmos w=20u l=1u ng=4
* cuts the tail until run, so that the bound on n1 carries only leakage; on the drain
* side, where its 10 mV at 20 uA costs M11 headroom and not current
XMT tail runb td vdd sg13_hv_pmos w=10u l=0.45u ng=2
* pair, wells on the common source to remove body effect at ss_cold
* W/L near 90 gives gm/ID near 16, so gm1 is about 160 uA/V at 10 uA
* W L = 42 um2 keeps the pair's share of the offset near 1 mV sigma
XM1 d1 inn tail tail sg13_hv_pmos w=60u l=0.7u ng=6
XM2 n1 inp tail tail sg13_hv_pmos w=60u l=0.7u ng=6
* mirror at M5's current per square, so that n1 rests near the VGS that M5 needs
* W L = 82 um2 for offset, hence the longer gate than M5
XM3 d1 d1 vss vss sg13_hv_nmos w=48u l=1.7u ng=4
XM4 n1 d1 vss vss sg13_hv_nmos w=48u l=1.7u ng=4
.ends frost_drive_input
