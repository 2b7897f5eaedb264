* first_order: integrators and their cap_cmim arrays, written by tools/cap_arrays.py
.subckt first_order inp inn outp outn vbn vbp vcas vdd vss
Xdamped inp inn outp outn outp outn vbn vbp vcas vdd vss integrator
* damped node, 1.577 pF a side
XCdp0 outp vss cap_cmim w=10u l=10u m=1
XCdp1 outp vss cap_cmim w=10u l=10u m=1
XCdp2 outp vss cap_cmim w=10u l=10u m=1
XCdp3 outp vss cap_cmim w=10u l=10u m=1
XCdp4 outp vss cap_cmim w=10u l=10u m=1
XCdp5 outp vss cap_cmim w=10u l=10u m=1
XCdp6 outp vss cap_cmim w=10u l=10u m=1
XCdp7 outp vss cap_cmim w=10u l=10u m=1
XCdp8 outp vss cap_cmim w=10u l=10u m=1
XCdp9 outp vss cap_cmim w=10u l=10u m=1
XCdpt outp vss cap_cmim w=10u l=3.99u m=1
XCdn0 outn vss cap_cmim w=10u l=10u m=1
XCdn1 outn vss cap_cmim w=10u l=10u m=1
XCdn2 outn vss cap_cmim w=10u l=10u m=1
XCdn3 outn vss cap_cmim w=10u l=10u m=1
XCdn4 outn vss cap_cmim w=10u l=10u m=1
XCdn5 outn vss cap_cmim w=10u l=10u m=1
XCdn6 outn vss cap_cmim w=10u l=10u m=1
XCdn7 outn vss cap_cmim w=10u l=10u m=1
XCdn8 outn vss cap_cmim w=10u l=10u m=1
XCdn9 outn vss cap_cmim w=10u l=10u m=1
XCdnt outn vss cap_cmim w=10u l=3.99u m=1
.ends
