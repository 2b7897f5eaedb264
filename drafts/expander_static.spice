* scratch expander for the static splitter: level junctions at the splitter's log density
.subckt expander lp ln outp outn vbn vbp vcas vdd vss
XMlinesource line vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
XMlinediode line line linedeg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRlinedeg linedeg vss vss rppd w=0.5u l=47.5u m=1 b=0
XQtop vdd vdd top vss npn13G2 Nx=4
XQlevelloga top vcas levellog vss npn13G2 Nx=1
XQlevellogb top vcas levellog vss npn13G2 Nx=1
XMlevelsink levellog vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XQlevelouta levelce levellog reference vss npn13G2 Nx=1
XQleveloutb levelce levellog reference vss npn13G2 Nx=1
XQleveloutc levelce levellog reference vss npn13G2 Nx=1
XQleveloutd levelce levellog reference vss npn13G2 Nx=1
XMlevelcas vdd vcas levelce vss sg13_hv_nmos w=20u l=0.5u ng=1 m=1
XCwirelevel levelce vss cparasitic c=1f
XMlevelouta reference line leveldega vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRleveldega leveldega vss vss rppd w=0.5u l=47.5u m=1 b=0
XMleveloutb reference line leveldegb vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRleveldegb leveldegb vss vss rppd w=0.5u l=47.5u m=1 b=0
XCwirereference reference vss cparasitic c=5f
XMloopp loopp vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XQrefpa loopp reference tailp vss npn13G2 Nx=1
XQrefpb loopp reference tailp vss npn13G2 Nx=1
XQrefpc loopp reference tailp vss npn13G2 Nx=1
XQexppa drainp lp tailp vss npn13G2 Nx=1
XQexppb drainp lp tailp vss npn13G2 Nx=1
XQexppc drainp lp tailp vss npn13G2 Nx=1
XQexppd drainp lp tailp vss npn13G2 Nx=1
XQtailp tailp loopp vss vss npn13G2 Nx=2
XMcasp outn vcas drainp vss sg13_hv_nmos w=10u l=0.5u ng=1 m=1
XRoutp vdd outn vss rppd w=2u l=15.2u m=1 b=0
XCwireloopp loopp vss cparasitic c=3f
XCwiretailp tailp vss cparasitic c=3f
XMloopn loopn vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XQrefna loopn reference tailn vss npn13G2 Nx=1
XQrefnb loopn reference tailn vss npn13G2 Nx=1
XQrefnc loopn reference tailn vss npn13G2 Nx=1
XQexpna drainn ln tailn vss npn13G2 Nx=1
XQexpnb drainn ln tailn vss npn13G2 Nx=1
XQexpnc drainn ln tailn vss npn13G2 Nx=1
XQexpnd drainn ln tailn vss npn13G2 Nx=1
XQtailn tailn loopn vss vss npn13G2 Nx=2
XMcasn outp vcas drainn vss sg13_hv_nmos w=10u l=0.5u ng=1 m=1
XRoutn vdd outp vss rppd w=2u l=15.2u m=1 b=0
XCwireloopn loopn vss cparasitic c=3f
XCwiretailn tailn vss cparasitic c=3f
.ends
