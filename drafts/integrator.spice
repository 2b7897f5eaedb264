.subckt integrator ap an bp bn outp outn vbn vbp vcas vdd vss
* wide cascode for all positive terms
XMcas collector vcas vdd vss sg13_hv_nmos w=20u l=0.5u ng=1 m=1
* unit source, base level shift
XMshiftp shiftp vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
* 4 units, VBE match 1.3 mV
XQshiftpa shiftp shiftp ap vss npn13G2 Nx=1
* 4 units, VBE match 1.3 mV
XQshiftpb shiftp shiftp ap vss npn13G2 Nx=1
* 4 units, VBE match 1.3 mV
XQshiftpc shiftp shiftp ap vss npn13G2 Nx=1
* 4 units, VBE match 1.3 mV
XQshiftpd shiftp shiftp ap vss npn13G2 Nx=1
* unit sink cancels shift current
XMsinkp ap vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* 4 units, positive term match
XQpospa collector shiftp outp vss npn13G2 Nx=1
* 4 units, positive term match
XQpospb collector shiftp outp vss npn13G2 Nx=1
* 4 units, positive term match
XQpospc collector shiftp outp vss npn13G2 Nx=1
* 4 units, positive term match
XQpospd collector shiftp outp vss npn13G2 Nx=1
* unit source forces reference branch
XMloopp loopp vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
* 4 units, reference branch match
XQrefpa loopp outp tailp vss npn13G2 Nx=1
* 4 units, reference branch match
XQrefpb loopp outp tailp vss npn13G2 Nx=1
* 4 units, reference branch match
XQrefpc loopp outp tailp vss npn13G2 Nx=1
* 4 units, reference branch match
XQrefpd loopp outp tailp vss npn13G2 Nx=1
* 4 units, negative term match
XQnegpa outp bp tailp vss npn13G2 Nx=1
* 4 units, negative term match
XQnegpb outp bp tailp vss npn13G2 Nx=1
* 4 units, negative term match
XQnegpc outp bp tailp vss npn13G2 Nx=1
* 4 units, negative term match
XQnegpd outp bp tailp vss npn13G2 Nx=1
* fast tail sink, loop sets current
XQtailp tailp loopp vss vss npn13G2 Nx=1
* estimated wire load
XCwoutp outp vss cparasitic c=5f
* estimated wire load
XCwloopp loopp vss cparasitic c=3f
* unit source, base level shift
XMshiftn shiftn vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
* 4 units, VBE match 1.3 mV
XQshiftna shiftn shiftn an vss npn13G2 Nx=1
* 4 units, VBE match 1.3 mV
XQshiftnb shiftn shiftn an vss npn13G2 Nx=1
* 4 units, VBE match 1.3 mV
XQshiftnc shiftn shiftn an vss npn13G2 Nx=1
* 4 units, VBE match 1.3 mV
XQshiftnd shiftn shiftn an vss npn13G2 Nx=1
* unit sink cancels shift current
XMsinkn an vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* 4 units, positive term match
XQposna collector shiftn outn vss npn13G2 Nx=1
* 4 units, positive term match
XQposnb collector shiftn outn vss npn13G2 Nx=1
* 4 units, positive term match
XQposnc collector shiftn outn vss npn13G2 Nx=1
* 4 units, positive term match
XQposnd collector shiftn outn vss npn13G2 Nx=1
* unit source forces reference branch
XMloopn loopn vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
* 4 units, reference branch match
XQrefna loopn outn tailn vss npn13G2 Nx=1
* 4 units, reference branch match
XQrefnb loopn outn tailn vss npn13G2 Nx=1
* 4 units, reference branch match
XQrefnc loopn outn tailn vss npn13G2 Nx=1
* 4 units, reference branch match
XQrefnd loopn outn tailn vss npn13G2 Nx=1
* 4 units, negative term match
XQnegna outn bn tailn vss npn13G2 Nx=1
* 4 units, negative term match
XQnegnb outn bn tailn vss npn13G2 Nx=1
* 4 units, negative term match
XQnegnc outn bn tailn vss npn13G2 Nx=1
* 4 units, negative term match
XQnegnd outn bn tailn vss npn13G2 Nx=1
* fast tail sink, loop sets current
XQtailn tailn loopn vss vss npn13G2 Nx=1
* estimated wire load
XCwoutn outn vss cparasitic c=5f
* estimated wire load
XCwloopn loopn vss cparasitic c=3f
.ends
