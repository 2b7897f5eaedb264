.subckt first_order inp inn outp outn vbn vbp vcas vdd vss
Xdamped inp inn outp outn outp outn vbn vbp vcas vdd vss integrator
* C1 p side, 1.618 pF
XC1p0 outp vss cap_cmim w=10u l=10u m=1
XC1p1 outp vss cap_cmim w=10u l=10u m=1
XC1p2 outp vss cap_cmim w=10u l=10u m=1
XC1p3 outp vss cap_cmim w=10u l=10u m=1
XC1p4 outp vss cap_cmim w=10u l=10u m=1
XC1p5 outp vss cap_cmim w=10u l=10u m=1
XC1p6 outp vss cap_cmim w=10u l=10u m=1
XC1p7 outp vss cap_cmim w=10u l=10u m=1
XC1p8 outp vss cap_cmim w=10u l=10u m=1
XC1p9 outp vss cap_cmim w=10u l=10u m=1
XC1pt outp vss cap_cmim w=10u l=6.70u m=1
* C1 n side, 1.618 pF
XC1n0 outn vss cap_cmim w=10u l=10u m=1
XC1n1 outn vss cap_cmim w=10u l=10u m=1
XC1n2 outn vss cap_cmim w=10u l=10u m=1
XC1n3 outn vss cap_cmim w=10u l=10u m=1
XC1n4 outn vss cap_cmim w=10u l=10u m=1
XC1n5 outn vss cap_cmim w=10u l=10u m=1
XC1n6 outn vss cap_cmim w=10u l=10u m=1
XC1n7 outn vss cap_cmim w=10u l=10u m=1
XC1n8 outn vss cap_cmim w=10u l=10u m=1
XC1n9 outn vss cap_cmim w=10u l=10u m=1
XC1nt outn vss cap_cmim w=10u l=6.70u m=1
.ends
