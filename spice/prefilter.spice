* prefilter top: signal chain, bias and calibration path, level shifters to the logic
.subckt prefilter inp inn outp outn code5_lv code4_lv code3_lv code2_lv code1_lv code0_lv osc_en_lv osc_lv
+ vdd vddd vss
Xchain inp inn outp outn vbn vbp vcas vdd vss chain
Xcalib code5 code4 code3 code2 code1 code0 osc_en osc vbn vbp vcas vdd vss calib
Xinterface code5_lv code4_lv code3_lv code2_lv code1_lv code0_lv osc_en_lv osc_lv
+ code5 code4 code3 code2 code1 code0 osc_en osc vdd vddd vss interface
.ends
