* integrator with mirrored, degenerated level shifts
.subckt integrator ap an bp bn outp outn vbn vbp vcas vdd vss
* cascode of every positive term and lift
XMcas collector vcas vdd vss sg13_hv_nmos w=20u l=0.5u ng=2 m=1

* local reference, I_o/4
XMset pref vbn vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1
XRref vdd sref vss rppd w=1u l=232u m=1 b=0
XMref pref pref sref vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XRbias vdd sbias vss rppd w=1u l=232u m=1 b=0
XMbias nbias pref sbias vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XQbias nbias nbias ebias vss npn13G2 Nx=1
XRqbias ebias vss vss rppd w=1u l=232u m=1 b=0

* positive half
XRshiftp vdd sshiftp vss rppd w=1u l=58u m=1 b=0
XMshiftp shiftp pref sshiftp vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XQshiftp1 shiftp shiftp ap vss npn13G2 Nx=1
XQshiftp2 shiftp shiftp ap vss npn13G2 Nx=1
XQshiftp3 shiftp shiftp ap vss npn13G2 Nx=1
XQshiftp4 shiftp shiftp ap vss npn13G2 Nx=1
XQsinkp ap nbias esinkp vss npn13G2 Nx=4
XRsinkp esinkp vss vss rppd w=1u l=58u m=1 b=0
XQposp1 collector shiftp outp vss npn13G2 Nx=1
XQposp2 collector shiftp outp vss npn13G2 Nx=1
XQposp3 collector shiftp outp vss npn13G2 Nx=1
XQposp4 collector shiftp outp vss npn13G2 Nx=1
XRloopp vdd sloopp vss rppd w=1u l=58u m=1 b=0
XMloopp loopp pref sloopp vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XQrefp1 loopp outp tailp vss npn13G2 Nx=1
XQrefp2 loopp outp tailp vss npn13G2 Nx=1
XQrefp3 loopp outp tailp vss npn13G2 Nx=1
XQrefp4 loopp outp tailp vss npn13G2 Nx=1
XQnegp1 outp bp tailp vss npn13G2 Nx=1
XQnegp2 outp bp tailp vss npn13G2 Nx=1
XQnegp3 outp bp tailp vss npn13G2 Nx=1
XQnegp4 outp bp tailp vss npn13G2 Nx=1
XQliftp collector loopp liftp vss npn13G2 Nx=1
XMliftp liftp vbn vss vss sg13_hv_nmos w=1u l=4u ng=1 m=1
XQtailp tailp liftp vss vss npn13G2 Nx=2
XCwoutp outp vss cparasitic C=5f
XCwloopp loopp vss cparasitic C=3f

* negative half
XRshiftn vdd sshiftn vss rppd w=1u l=58u m=1 b=0
XMshiftn shiftn pref sshiftn vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XQshiftn1 shiftn shiftn an vss npn13G2 Nx=1
XQshiftn2 shiftn shiftn an vss npn13G2 Nx=1
XQshiftn3 shiftn shiftn an vss npn13G2 Nx=1
XQshiftn4 shiftn shiftn an vss npn13G2 Nx=1
XQsinkn an nbias esinkn vss npn13G2 Nx=4
XRsinkn esinkn vss vss rppd w=1u l=58u m=1 b=0
XQposn1 collector shiftn outn vss npn13G2 Nx=1
XQposn2 collector shiftn outn vss npn13G2 Nx=1
XQposn3 collector shiftn outn vss npn13G2 Nx=1
XQposn4 collector shiftn outn vss npn13G2 Nx=1
XRloopn vdd sloopn vss rppd w=1u l=58u m=1 b=0
XMloopn loopn pref sloopn vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XQrefn1 loopn outn tailn vss npn13G2 Nx=1
XQrefn2 loopn outn tailn vss npn13G2 Nx=1
XQrefn3 loopn outn tailn vss npn13G2 Nx=1
XQrefn4 loopn outn tailn vss npn13G2 Nx=1
XQnegn1 outn bn tailn vss npn13G2 Nx=1
XQnegn2 outn bn tailn vss npn13G2 Nx=1
XQnegn3 outn bn tailn vss npn13G2 Nx=1
XQnegn4 outn bn tailn vss npn13G2 Nx=1
XQliftn collector loopn liftn vss npn13G2 Nx=1
XMliftn liftn vbn vss vss sg13_hv_nmos w=1u l=4u ng=1 m=1
XQtailn tailn liftn vss vss npn13G2 Nx=2
XCwoutn outn vss cparasitic C=5f
XCwloopn loopn vss cparasitic C=3f
.ends
