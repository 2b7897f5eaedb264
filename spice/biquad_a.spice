* biquad_a: integrators and their cap_cmim arrays, written by tools/cap_arrays.py
.subckt biquad_a inp inn outp outn vbn vbp vcas vdd vss
Xundamped inp inn outp outn up un vbn vbp vcas vdd vss integrator
Xdamped up un outp outn outp outn vbn vbp vcas vdd vss integrator
* undamped node, 1.842 pF a side
XCup0 up vss cap_cmim w=10u l=10u m=1
XCup1 up vss cap_cmim w=10u l=10u m=1
XCup2 up vss cap_cmim w=10u l=10u m=1
XCup3 up vss cap_cmim w=10u l=10u m=1
XCup4 up vss cap_cmim w=10u l=10u m=1
XCup5 up vss cap_cmim w=10u l=10u m=1
XCup6 up vss cap_cmim w=10u l=10u m=1
XCup7 up vss cap_cmim w=10u l=10u m=1
XCup8 up vss cap_cmim w=10u l=10u m=1
XCup9 up vss cap_cmim w=10u l=10u m=1
XCup10 up vss cap_cmim w=10u l=10u m=1
XCupt up vss cap_cmim w=10u l=11.51u m=1
XCun0 un vss cap_cmim w=10u l=10u m=1
XCun1 un vss cap_cmim w=10u l=10u m=1
XCun2 un vss cap_cmim w=10u l=10u m=1
XCun3 un vss cap_cmim w=10u l=10u m=1
XCun4 un vss cap_cmim w=10u l=10u m=1
XCun5 un vss cap_cmim w=10u l=10u m=1
XCun6 un vss cap_cmim w=10u l=10u m=1
XCun7 un vss cap_cmim w=10u l=10u m=1
XCun8 un vss cap_cmim w=10u l=10u m=1
XCun9 un vss cap_cmim w=10u l=10u m=1
XCun10 un vss cap_cmim w=10u l=10u m=1
XCunt un vss cap_cmim w=10u l=11.51u m=1
* damped node, 0.818 pF a side
XCdp0 outp vss cap_cmim w=10u l=10u m=1
XCdp1 outp vss cap_cmim w=10u l=10u m=1
XCdp2 outp vss cap_cmim w=10u l=10u m=1
XCdp3 outp vss cap_cmim w=10u l=10u m=1
XCdp4 outp vss cap_cmim w=10u l=10u m=1
XCdpt outp vss cap_cmim w=10u l=3.93u m=1
XCdn0 outn vss cap_cmim w=10u l=10u m=1
XCdn1 outn vss cap_cmim w=10u l=10u m=1
XCdn2 outn vss cap_cmim w=10u l=10u m=1
XCdn3 outn vss cap_cmim w=10u l=10u m=1
XCdn4 outn vss cap_cmim w=10u l=10u m=1
XCdnt outn vss cap_cmim w=10u l=3.93u m=1
.ends
