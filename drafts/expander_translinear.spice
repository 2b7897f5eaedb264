.subckt expander lp ln outp outn vbn vbp vcas vdd vss
* half unit source feeds the sink line
XMlinesource line vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
* sink line diode, same geometry as its outputs
XMlinediode line line linedeg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* 25 kOhm, 0.25 V of degeneration
XRlinedeg linedeg vss vss rppd w=0.5u l=47.5u m=1 b=0
* diode keeps the replica collectors under 1.5 V
XQtop vdd vdd top vss npn13G2 Nx=4
* 8 units at I_o copy 4 units at I_o/2
XQlevelloga top vcas levellog vss npn13G2 Nx=1
* 8 units at I_o copy 4 units at I_o/2
XQlevellogb top vcas levellog vss npn13G2 Nx=1
* 8 units at I_o copy 4 units at I_o/2
XQlevellogc top vcas levellog vss npn13G2 Nx=1
* 8 units at I_o copy 4 units at I_o/2
XQlevellogd top vcas levellog vss npn13G2 Nx=1
* 8 units at I_o copy 4 units at I_o/2
XQlevelloge top vcas levellog vss npn13G2 Nx=1
* 8 units at I_o copy 4 units at I_o/2
XQlevellogf top vcas levellog vss npn13G2 Nx=1
* 8 units at I_o copy 4 units at I_o/2
XQlevellogg top vcas levellog vss npn13G2 Nx=1
* 8 units at I_o copy 4 units at I_o/2
XQlevellogh top vcas levellog vss npn13G2 Nx=1
* unit sink for the log replica
XMlevelsink levellog vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* 4 units, copies the output follower
XQlevelouta levelce levellog reference vss npn13G2 Nx=1
* 4 units, copies the output follower
XQleveloutb levelce levellog reference vss npn13G2 Nx=1
* 4 units, copies the output follower
XQleveloutc levelce levellog reference vss npn13G2 Nx=1
* 4 units, copies the output follower
XQleveloutd levelce levellog reference vss npn13G2 Nx=1
* wide cascode, same as the splitter follower
XMlevelcas vdd vcas levelce vss sg13_hv_nmos w=20u l=0.5u ng=1 m=1
* wire between cascode and follower
XCwirelevel levelce vss cparasitic c=1f
* unit output sink, same as the splitter
XMlevelouta reference line leveldega vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* 25 kOhm, 0.25 V of degeneration
XRleveldega leveldega vss vss rppd w=0.5u l=47.5u m=1 b=0
* unit output sink, same as the splitter
XMleveloutb reference line leveldegb vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* 25 kOhm, 0.25 V of degeneration
XRleveldegb leveldegb vss vss rppd w=0.5u l=47.5u m=1 b=0
* estimated wire load
XCwirereference reference vss cparasitic c=5f
* unit source forces the reference branch
XMloopp loopp vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
* 3 units, reference branch
XQrefpa loopp reference tailp vss npn13G2 Nx=1
* 3 units, reference branch
XQrefpb loopp reference tailp vss npn13G2 Nx=1
* 3 units, reference branch
XQrefpc loopp reference tailp vss npn13G2 Nx=1
* 4 units, gain 4/3 over the reference
XQexppa drainp lp tailp vss npn13G2 Nx=1
* 4 units, gain 4/3 over the reference
XQexppb drainp lp tailp vss npn13G2 Nx=1
* 4 units, gain 4/3 over the reference
XQexppc drainp lp tailp vss npn13G2 Nx=1
* 4 units, gain 4/3 over the reference
XQexppd drainp lp tailp vss npn13G2 Nx=1
* fast tail sink, loop sets its current
XQtailp tailp loopp vss vss npn13G2 Nx=2
* cascode holds the output pair under 1.5 V
XMcasp outn vcas drainp vss sg13_hv_nmos w=10u l=0.5u ng=1 m=1
* 2 kOhm with the load puts the pole near 233 MHz
XRoutp vdd outn vss rppd w=2u l=15.2u m=1 b=0
* estimated wire load
XCwireloopp loopp vss cparasitic c=3f
* estimated wire load
XCwiretailp tailp vss cparasitic c=3f
* unit source forces the reference branch
XMloopn loopn vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
* 3 units, reference branch
XQrefna loopn reference tailn vss npn13G2 Nx=1
* 3 units, reference branch
XQrefnb loopn reference tailn vss npn13G2 Nx=1
* 3 units, reference branch
XQrefnc loopn reference tailn vss npn13G2 Nx=1
* 4 units, gain 4/3 over the reference
XQexpna drainn ln tailn vss npn13G2 Nx=1
* 4 units, gain 4/3 over the reference
XQexpnb drainn ln tailn vss npn13G2 Nx=1
* 4 units, gain 4/3 over the reference
XQexpnc drainn ln tailn vss npn13G2 Nx=1
* 4 units, gain 4/3 over the reference
XQexpnd drainn ln tailn vss npn13G2 Nx=1
* fast tail sink, loop sets its current
XQtailn tailn loopn vss vss npn13G2 Nx=2
* cascode holds the output pair under 1.5 V
XMcasn outp vcas drainn vss sg13_hv_nmos w=10u l=0.5u ng=1 m=1
* 2 kOhm with the load puts the pole near 233 MHz
XRoutn vdd outp vss rppd w=2u l=15.2u m=1 b=0
* estimated wire load
XCwireloopn loopn vss cparasitic c=3f
* estimated wire load
XCwiretailn tailn vss cparasitic c=3f
.ends
