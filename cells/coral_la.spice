.subckt coral_la_open inp inn lop lon ibias_la vc_int vc_ctl vdd vss
xbias ibias_la ib_in ib_s1 ib_s2 ib_s3 ib_s4 ib_out ib_dc vdd vss la_bias
xin inp inn ap an ib_in vdd vss la_in
xs1 ap an s1p s1n ib_s1 vdd vss la_stage
xs2 s1p s1n s2p s2n ib_s2 vdd vss la_stage
xs3 s2p s2n s3p s3n ib_s3 vdd vss la_stage
xs4 s3p s3n s4p s4n ib_s4 vdd vss la_stage
xout s4p s4n lop lon ib_out vdd vss la_out
xdc lop lon vc_int vc_ctl s1p s1n ib_dc vdd vss la_dcoc
.ends coral_la_open

.subckt coral_la inp inn lop lon ibias_la vdd vss
xopen inp inn lop lon ibias_la vc vc vdd vss coral_la_open
.ends coral_la
