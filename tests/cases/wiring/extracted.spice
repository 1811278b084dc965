* two cells in the shape that the extraction writes, values of known sum
.subckt other a b
Cw0 a b 9p
.ends other
.subckt frost_drive vdd vss out n2
X0 vss n2 out vss sg13_hv_nmos ad=1.3p pd=7.4u as=1.3p ps=7.4u w=7u l=1u
Cw0 n2 vss 4.5e-15
Cw1 n2 out 2f
Cw2 out vss
+ 0.25p
Cw3 vdd n2 0.5f
C4 out vdd 1e-13
.ends frost_drive
