* frost-drive three-stage RNM-VB-OR buffer
.subckt frost_drive vdd vss ibias inp inn out
Xbias vdd vss ibias vbp frost_drive_bias
Xinput vdd vss vbp inp inn n1 frost_drive_input
Xgain vdd vss vbp n1 n2 frost_drive_gain
Xoutput vdd vss ibias n1 n2 out frost_drive_output
Xfollower vdd vss vbp n2 fol frost_drive_follower
Xcomp vss n1 fol out frost_drive_comp

* estimated wire loads, removed once the core is drawn
Cwire_n1 n1 vss 30f
Cwire_n2 n2 vss 15f
Cwire_out out vss 60f
Cwire_fol fol vss 20f
.ends frost_drive
