* two levels with npn13G2 at each
.subckt pair a b tail vss
XQ1 a b tail vss npn13G2 Nx=1
XQ2 b a
+ tail vss npn13G2 Nx=1
.ends
.subckt top in out vss
XQtop out in vss vss npn13G2 Nx=4
Xpair out inner in vss pair
XR1 in out vss rppd w=1u l=2u m=1 b=0
.ends
