.subckt expander lp ln outp outn vbn vbp vcas vdd vss
* cascode for replica follower
XMcas collector vcas vdd vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
* unit source for level replica
XMlevelsource levelk vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
* unit geometry, copies follower VGS
XMlevelshift levelk levelk levelbase vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* 4 units, matches log pair
XQleveldiodea levelbase levelbase vss vss npn13G2 Nx=1
* 4 units, matches log pair
XQleveldiodeb levelbase levelbase vss vss npn13G2 Nx=1
* 4 units, matches log pair
XQleveldiodec levelbase levelbase vss vss npn13G2 Nx=1
* 4 units, matches log pair
XQleveldioded levelbase levelbase vss vss npn13G2 Nx=1
* 1 unit, copies output follower
XQlevelfollow collector levelk reference vss npn13G2 Nx=1
* unit sink, same as follower
XMlevelsink reference vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* unit source forces reference branch
XMloopp loopp vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
* 4 units, reference branch match
XQrefpa loopp reference tailp vss npn13G2 Nx=1
* 4 units, reference branch match
XQrefpb loopp reference tailp vss npn13G2 Nx=1
* 4 units, reference branch match
XQrefpc loopp reference tailp vss npn13G2 Nx=1
* 4 units, reference branch match
XQrefpd loopp reference tailp vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexppa drainp lp tailp vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexppb drainp lp tailp vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexppc drainp lp tailp vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexppd drainp lp tailp vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexppe drainp lp tailp vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexppf drainp lp tailp vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexppg drainp lp tailp vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexpph drainp lp tailp vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexppi drainp lp tailp vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexppj drainp lp tailp vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexppk drainp lp tailp vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexppl drainp lp tailp vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexppm drainp lp tailp vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexppn drainp lp tailp vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexppo drainp lp tailp vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexppp drainp lp tailp vss npn13G2 Nx=1
* fast tail sink up to 9 I_o
XQtailp tailp loopp vss vss npn13G2 Nx=2
* cascode holds VCE below 1.5 V
XMcasp outn vcas drainp vss sg13_hv_nmos w=10u l=0.5u ng=1 m=1
* 2 kOhm output resistor
XRoutp vdd outn vss rppd w=2u l=15.2u m=1 b=0
* estimated wire load
XCwloopp loopp vss cparasitic c=3f
* unit source forces reference branch
XMloopn loopn vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
* 4 units, reference branch match
XQrefna loopn reference tailn vss npn13G2 Nx=1
* 4 units, reference branch match
XQrefnb loopn reference tailn vss npn13G2 Nx=1
* 4 units, reference branch match
XQrefnc loopn reference tailn vss npn13G2 Nx=1
* 4 units, reference branch match
XQrefnd loopn reference tailn vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexpna drainn ln tailn vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexpnb drainn ln tailn vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexpnc drainn ln tailn vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexpnd drainn ln tailn vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexpne drainn ln tailn vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexpnf drainn ln tailn vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexpng drainn ln tailn vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexpnh drainn ln tailn vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexpni drainn ln tailn vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexpnj drainn ln tailn vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexpnk drainn ln tailn vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexpnl drainn ln tailn vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexpnm drainn ln tailn vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexpnn drainn ln tailn vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexpno drainn ln tailn vss npn13G2 Nx=1
* 16 units, gain 4 by area
XQexpnp drainn ln tailn vss npn13G2 Nx=1
* fast tail sink up to 9 I_o
XQtailn tailn loopn vss vss npn13G2 Nx=2
* cascode holds VCE below 1.5 V
XMcasn outp vcas drainn vss sg13_hv_nmos w=10u l=0.5u ng=1 m=1
* 2 kOhm output resistor
XRoutn vdd outp vss rppd w=2u l=15.2u m=1 b=0
* estimated wire load
XCwloopn loopn vss cparasitic c=3f
.ends
