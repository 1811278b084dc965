* frost-drive three-stage RNM-VB-OR buffer
.subckt frost_drive vdd vss ibias inp inn out pd load_range
Xcontrol vdd vss vbp ibias pd pdb run runb n1 inp load_range range_on range_onb frost_drive_control
Xbias vdd vss ibias vbp pd pdb frost_drive_bias
Xinput vdd vss vbp runb inp inn n1 frost_drive_input
Xgain vdd vss vbp n1 n2 frost_drive_gain
Xoutput vdd vss ibias n1 n2 out run g8 range_on range_onb frost_drive_output
Xfollower vdd vss vbp n2 fol frost_drive_follower
Xcomp vss n1 fol out frost_drive_comp
.ends frost_drive
