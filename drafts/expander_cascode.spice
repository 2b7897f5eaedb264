* expander with the follower lift and an hv NMOS cascode on each Qref collector, gate from a local VGS + VBE stack
.subckt expander lp ln outp outn vbn vbp vcas vdd vss
*.PININFO lp:B ln:B outp:B outn:B vbn:B vbp:B vcas:B vdd:B vss:B
XMcas collector vcas vdd vss sg13_hv_nmos w=6u l=0.5u ng=1 m=1
XMlevelsource levelk vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XMlevelshift levelk levelk levelbase vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XQleveldiodea levelbase levelbase vss vss npn13G2 Nx=1
XQleveldiodeb levelbase levelbase vss vss npn13G2 Nx=1
XQleveldiodec levelbase levelbase vss vss npn13G2 Nx=1
XQleveldioded levelbase levelbase vss vss npn13G2 Nx=1
XQlevelfollow collector levelk reference vss npn13G2 Nx=1
XMlevelsink reference vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XMloopp loopp vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XQrefpa refcp reference tailp vss npn13G2 Nx=1
XQrefpb refcp reference tailp vss npn13G2 Nx=1
XQrefpc refcp reference tailp vss npn13G2 Nx=1
XQrefpd refcp reference tailp vss npn13G2 Nx=1
XQexppa drainp lp tailp vss npn13G2 Nx=1
XQexppb drainp lp tailp vss npn13G2 Nx=1
XQexppc drainp lp tailp vss npn13G2 Nx=1
XQexppd drainp lp tailp vss npn13G2 Nx=1
XQexppe drainp lp tailp vss npn13G2 Nx=1
XQexppf drainp lp tailp vss npn13G2 Nx=1
XQexppg drainp lp tailp vss npn13G2 Nx=1
XQexpph drainp lp tailp vss npn13G2 Nx=1
XQexppi drainp lp tailp vss npn13G2 Nx=1
XQexppj drainp lp tailp vss npn13G2 Nx=1
XQexppk drainp lp tailp vss npn13G2 Nx=1
XQexppl drainp lp tailp vss npn13G2 Nx=1
XQexppm drainp lp tailp vss npn13G2 Nx=1
XQexppn drainp lp tailp vss npn13G2 Nx=1
XQexppo drainp lp tailp vss npn13G2 Nx=1
XQexppp drainp lp tailp vss npn13G2 Nx=1
XQtailp tailp liftp vss vss npn13G2 Nx=2
XMcasp outn vcas drainp vss sg13_hv_nmos w=10u l=0.5u ng=1 m=1
XRoutp vdd outn vss rppd w=2u l=15.2u m=1 b=0
XCwloopp loopp vss cparasitic C=3f
XMloopn loopn vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XQrefna refcn reference tailn vss npn13G2 Nx=1
XQrefnb refcn reference tailn vss npn13G2 Nx=1
XQrefnc refcn reference tailn vss npn13G2 Nx=1
XQrefnd refcn reference tailn vss npn13G2 Nx=1
XQexpna drainn ln tailn vss npn13G2 Nx=1
XQexpnb drainn ln tailn vss npn13G2 Nx=1
XQexpnc drainn ln tailn vss npn13G2 Nx=1
XQexpnd drainn ln tailn vss npn13G2 Nx=1
XQexpne drainn ln tailn vss npn13G2 Nx=1
XQexpnf drainn ln tailn vss npn13G2 Nx=1
XQexpng drainn ln tailn vss npn13G2 Nx=1
XQexpnh drainn ln tailn vss npn13G2 Nx=1
XQexpni drainn ln tailn vss npn13G2 Nx=1
XQexpnj drainn ln tailn vss npn13G2 Nx=1
XQexpnk drainn ln tailn vss npn13G2 Nx=1
XQexpnl drainn ln tailn vss npn13G2 Nx=1
XQexpnm drainn ln tailn vss npn13G2 Nx=1
XQexpnn drainn ln tailn vss npn13G2 Nx=1
XQexpno drainn ln tailn vss npn13G2 Nx=1
XQexpnp drainn ln tailn vss npn13G2 Nx=1
XQtailn tailn liftn vss vss npn13G2 Nx=2
XMcasn outp vcas drainn vss sg13_hv_nmos w=10u l=0.5u ng=1 m=1
XRoutn vdd outp vss rppd w=2u l=15.2u m=1 b=0
XCwloopn loopn vss cparasitic C=3f
XQliftp collector loopp liftp vss npn13G2 Nx=1
XMliftp liftp vbn vss vss sg13_hv_nmos w=1u l=4u ng=1 m=1
XQliftn collector loopn liftn vss npn13G2 Nx=1
XMliftn liftn vbn vss vss sg13_hv_nmos w=1u l=4u ng=1 m=1
* cascode gate, VGS + VBE above vss
XMgatesource gate vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XMgatediode gate gate gatebase vss sg13_hv_nmos w=1u l=4u ng=1 m=1
XQgatediode gatebase gatebase vss vss npn13G2 Nx=1
* Qref collector cascodes
XMrefcasp loopp gate refcp vss sg13_hv_nmos w=10u l=0.5u ng=1 m=1
XMrefcasn loopn gate refcn vss sg13_hv_nmos w=10u l=0.5u ng=1 m=1
.ends
