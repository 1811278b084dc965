* frost-drive schematic twin: the top cell's instances with estimated wire loads
.subckt frost_drive_twin vdd vss ibias inp inn out pd load_range
Xcontrol vdd vss vbp ibias pd pdb run runb n1 inp load_range range_on range_onb frost_drive_control
Xbias vdd vss ibias vbp pd pdb frost_drive_bias
Xinput vdd vss vbp runb inp inn n1 frost_drive_input
Xgain vdd vss vbp n1 n2 frost_drive_gain
Xoutput vdd vss ibias n1 n2 out run g8 range_on range_onb frost_drive_output
Xfollower vdd vss vbp n2 fol frost_drive_follower
Xcomp vss n1 fol out frost_drive_comp

* wire loads, the estimates that the first cut was sized with
Cwire_n1 n1 vss 30f
Cwire_n2 n2 vss 15f
Cwire_out out vss 60f
Cwire_fol fol vss 20f
.ends frost_drive_twin
