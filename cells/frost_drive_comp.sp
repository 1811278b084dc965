* frost-drive compensation network
.subckt frost_drive_comp vss n1 fol out
* outer branch, CC1 = 5 pF in series with RC = 2.14 kOhm
* RC sits a quarter above the cancellation value to lift the n2 pole
* CC1 is above the least 3.7 pF that keeps the first doublet beyond the unity frequency
XRC out join vss rppd w=1u l=8u
XCC1 n1 join cap_cmim w=57.7u l=57.7u
* inner branch, CC2 = 0.3 pF from the follower
XCC2 n1 fol cap_cmim w=14.1u l=14.1u
.ends frost_drive_comp
