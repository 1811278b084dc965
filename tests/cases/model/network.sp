frost-drive loop model network, ideal elements

* The test puts one .param line per value after the title. ngspice's G element
* takes gm v(control) out of its first node and into its second.

* stage 1
VINN inn 0 dc 0 ac 1
G1 0 n1 inn 0 {gm1}
R1 n1 0 {1/go1}
CN1 n1 0 {c_n1}

* stage 2, inverting
G2 n2 0 n1 0 {gm2}
R2 n2 0 {1/go2}
CN2 n2 0 {c_n2}

* follower
GV 0 fol n2 0 {gmv}
RV fol 0 {rv}
CFOL fol 0 {c_fol}

* stage 3 through the mirror node
G7 g8 0 n2 0 {gm7}
RG8 g8 0 {1/go_g8}
CG8 g8 0 {c_g8}
G9 out 0 g8 0 {gm9}

* pull-down and output
G10 out 0 n1 0 {gm10}
R3 out 0 {1/go3}
COUT out 0 {c_out}
CL out 0 {cl}

* compensation
CC1 n1 join {cc1}
RC join out {rc}
CJOIN join 0 {c_join}
CC2 n1 fol {cc2}

* between nodes
CB1 n1 n2 {c_n1_n2}
CB2 n1 fol {c_n1_fol}
CB3 n1 join {c_n1_join}
CB4 n1 g8 {c_n1_g8}
CB5 n1 out {c_n1_out}
CB6 n2 fol {c_n2_fol}
CB7 n2 join {c_n2_join}
CB8 n2 g8 {c_n2_g8}
CB9 n2 out {c_n2_out}
CB10 fol join {c_fol_join}
CB11 fol g8 {c_fol_g8}
CB12 fol out {c_fol_out}
CB13 join g8 {c_join_g8}
CB14 join out {c_join_out}
CB15 g8 out {c_g8_out}

.control
ac dec 100 1m 100G

* return ratio, positive at DC
let loop = -v(out)/v(inn)

set wr_singlescale
set wr_vecnames
wrdata loop.txt loop
.endc
.end
