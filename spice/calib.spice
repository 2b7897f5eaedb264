* bias and calibration path, 3.3 V domain
.subckt calib code5 code4 code3 code2 code1 code0 en osc vbn vbp vcas vdd vss
Xptat iref vdd vss ptat
Xdac iref code5 code4 code3 code2 code1 code0 io vdd vss dac
Xbias io vbn vbp vcas icomp vdd vss bias
Xreplica vbn vbp vcas icomp en osc vdd vss replica
.ends
