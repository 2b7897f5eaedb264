* biquad_b: integrators and their cap_cmim arrays, written by tools/cap_arrays.py
.subckt biquad_b inp inn outp outn vbn vbp vcas vdd vss
Xundamped inp inn outp outn up un vbn vbp vcas vdd vss integrator
Xdamped up un outp outn outp outn vbn vbp vcas vdd vss integrator
* undamped node, 0.609 pF a side
XCup0 up vss cap_cmim w=10u l=10u m=1
XCup1 up vss cap_cmim w=10u l=10u m=1
XCup2 up vss cap_cmim w=10u l=10u m=1
XCupt up vss cap_cmim w=10u l=10.17u m=1
XCun0 un vss cap_cmim w=10u l=10u m=1
XCun1 un vss cap_cmim w=10u l=10u m=1
XCun2 un vss cap_cmim w=10u l=10u m=1
XCunt un vss cap_cmim w=10u l=10.17u m=1
* damped node, 0.955 pF a side
XCdp0 outp vss cap_cmim w=10u l=10u m=1
XCdp1 outp vss cap_cmim w=10u l=10u m=1
XCdp2 outp vss cap_cmim w=10u l=10u m=1
XCdp3 outp vss cap_cmim w=10u l=10u m=1
XCdp4 outp vss cap_cmim w=10u l=10u m=1
XCdp5 outp vss cap_cmim w=10u l=10u m=1
XCdpt outp vss cap_cmim w=10u l=2.96u m=1
XCdn0 outn vss cap_cmim w=10u l=10u m=1
XCdn1 outn vss cap_cmim w=10u l=10u m=1
XCdn2 outn vss cap_cmim w=10u l=10u m=1
XCdn3 outn vss cap_cmim w=10u l=10u m=1
XCdn4 outn vss cap_cmim w=10u l=10u m=1
XCdn5 outn vss cap_cmim w=10u l=10u m=1
XCdnt outn vss cap_cmim w=10u l=2.96u m=1
.ends
