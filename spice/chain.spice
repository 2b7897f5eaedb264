* signal path: splitter, three sections, expander
.subckt chain inp inn outp outn vbn vbp vcas vdd vss
Xsplitter inp inn l0p l0n vbn vbp vcas vdd vss splitter
Xfirst l0p l0n l1p l1n vbn vbp vcas vdd vss first_order
Xbiquada l1p l1n l2p l2n vbn vbp vcas vdd vss biquad_a
Xbiquadb l2p l2n l3p l3n vbn vbp vcas vdd vss biquad_b
Xexpander l3p l3n outp outn vbn vbp vcas vdd vss expander
.ends
