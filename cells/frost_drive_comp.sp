* frost-drive compensation network
.subckt frost_drive_comp vss n1 fol out
* outer branch, CC1 = 5 pF in series with RC = 2.15 kOhm
* RC is set above the first-cut 1.64 kOhm for phase margin at ss_hot
XRC out join vss rppd w=1u l=8u
XCC1 n1 join cap_cmim w=57.7u l=57.7u
* inner branch, CC2 = 0.3 pF from the follower
XCC2 n1 fol cap_cmim w=14.1u l=14.1u
.ends frost_drive_comp
