* integrator with the follower lift and an hv NMOS cascode on each Qref collector, gate from a local VGS + VBE stack
.subckt integrator ap an bp bn outp outn vbn vbp vcas vdd vss
*.PININFO ap:B an:B bp:B bn:B outp:B outn:B vbn:B vbp:B vcas:B vdd:B vss:B
XMcas collector vcas vdd vss sg13_hv_nmos w=20u l=0.5u ng=2 m=1
XMshiftp shiftp vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XQshiftp1 shiftp shiftp ap vss npn13G2 Nx=1
XQshiftp2 shiftp shiftp ap vss npn13G2 Nx=1
XQshiftp3 shiftp shiftp ap vss npn13G2 Nx=1
XQshiftp4 shiftp shiftp ap vss npn13G2 Nx=1
XMsinkp ap vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XQposp1 collector shiftp outp vss npn13G2 Nx=1
XQposp2 collector shiftp outp vss npn13G2 Nx=1
XQposp3 collector shiftp outp vss npn13G2 Nx=1
XQposp4 collector shiftp outp vss npn13G2 Nx=1
XMloopp loopp vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XQrefp1 refcp outp tailp vss npn13G2 Nx=1
XQrefp2 refcp outp tailp vss npn13G2 Nx=1
XQrefp3 refcp outp tailp vss npn13G2 Nx=1
XQrefp4 refcp outp tailp vss npn13G2 Nx=1
XQnegp1 outp bp tailp vss npn13G2 Nx=1
XQnegp2 outp bp tailp vss npn13G2 Nx=1
XQnegp3 outp bp tailp vss npn13G2 Nx=1
XQnegp4 outp bp tailp vss npn13G2 Nx=1
XQtailp tailp liftp vss vss npn13G2 Nx=2
XCwoutp outp vss cparasitic C=5f
XCwloopp loopp vss cparasitic C=3f
XMshiftn shiftn vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XQshiftn1 shiftn shiftn an vss npn13G2 Nx=1
XQshiftn2 shiftn shiftn an vss npn13G2 Nx=1
XQshiftn3 shiftn shiftn an vss npn13G2 Nx=1
XQshiftn4 shiftn shiftn an vss npn13G2 Nx=1
XMsinkn an vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XQposn1 collector shiftn outn vss npn13G2 Nx=1
XQposn2 collector shiftn outn vss npn13G2 Nx=1
XQposn3 collector shiftn outn vss npn13G2 Nx=1
XQposn4 collector shiftn outn vss npn13G2 Nx=1
XMloopn loopn vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XQrefn1 refcn outn tailn vss npn13G2 Nx=1
XQrefn2 refcn outn tailn vss npn13G2 Nx=1
XQrefn3 refcn outn tailn vss npn13G2 Nx=1
XQrefn4 refcn outn tailn vss npn13G2 Nx=1
XQnegn1 outn bn tailn vss npn13G2 Nx=1
XQnegn2 outn bn tailn vss npn13G2 Nx=1
XQnegn3 outn bn tailn vss npn13G2 Nx=1
XQnegn4 outn bn tailn vss npn13G2 Nx=1
XQtailn tailn liftn vss vss npn13G2 Nx=2
XCwoutn outn vss cparasitic C=5f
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
