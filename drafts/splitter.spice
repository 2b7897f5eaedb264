.subckt splitter inp inn lp ln vbn vbp vcas vdd vss
* cascode for follower collectors
XMcas collector vcas vdd vss sg13_hv_nmos w=10u l=0.5u ng=1 m=1
* 2.6 kOhm with source, unity gain
XRinp inp groundp vss rppd w=1u l=10u m=1 b=0
* 4 units, virtual ground match
XQbasepa kp cml groundp vss npn13G2 Nx=1
* 4 units, virtual ground match
XQbasepb kp cml groundp vss npn13G2 Nx=1
* 4 units, virtual ground match
XQbasepc kp cml groundp vss npn13G2 Nx=1
* 4 units, virtual ground match
XQbasepd kp cml groundp vss npn13G2 Nx=1
* unit source, common current
XMcommonp kp cpl vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
* loop compensation at k
XCkp kp vss cap_cmim w=5u l=5u m=1
* unit geometry, sets log level shift
XMfollowp vdd kp logp vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* unit sink for gate follower
XMshiftp logp vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* 4 units, log pair match
XQlogpa groundp logp vss vss npn13G2 Nx=1
* 4 units, log pair match
XQlogpb groundp logp vss vss npn13G2 Nx=1
* 4 units, log pair match
XQlogpc groundp logp vss vss npn13G2 Nx=1
* 4 units, log pair match
XQlogpd groundp logp vss vss npn13G2 Nx=1
* 1 unit, replica copies it
XQfollowp collector kp lp vss npn13G2 Nx=1
* unit sink for output follower
XMsinkp lp vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* 50 kOhm averages log pair
XRmidp lp middle vss rppd w=0.5u l=95u m=1 b=0
* 100 kOhm senses input level
XRsenseinp inp cmin vss rhigh w=1u l=68u m=1 b=0
* 100 kOhm senses virtual ground
XRsensevgp groundp cmvg vss rhigh w=1u l=68u m=1 b=0
* estimated wire load
XCwgroundp groundp vss cparasitic c=5f
* 2.6 kOhm with source, unity gain
XRinn inn groundn vss rppd w=1u l=10u m=1 b=0
* 4 units, virtual ground match
XQbasena kn cml groundn vss npn13G2 Nx=1
* 4 units, virtual ground match
XQbasenb kn cml groundn vss npn13G2 Nx=1
* 4 units, virtual ground match
XQbasenc kn cml groundn vss npn13G2 Nx=1
* 4 units, virtual ground match
XQbasend kn cml groundn vss npn13G2 Nx=1
* unit source, common current
XMcommonn kn cpl vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
* loop compensation at k
XCkn kn vss cap_cmim w=5u l=5u m=1
* unit geometry, sets log level shift
XMfollown vdd kn logn vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* unit sink for gate follower
XMshiftn logn vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* 4 units, log pair match
XQlogna groundn logn vss vss npn13G2 Nx=1
* 4 units, log pair match
XQlognb groundn logn vss vss npn13G2 Nx=1
* 4 units, log pair match
XQlognc groundn logn vss vss npn13G2 Nx=1
* 4 units, log pair match
XQlognd groundn logn vss vss npn13G2 Nx=1
* 1 unit, replica copies it
XQfollown collector kn ln vss npn13G2 Nx=1
* unit sink for output follower
XMsinkn ln vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* 50 kOhm averages log pair
XRmidn ln middle vss rppd w=0.5u l=95u m=1 b=0
* 100 kOhm senses input level
XRsenseinn inn cmin vss rhigh w=1u l=68u m=1 b=0
* 100 kOhm senses virtual ground
XRsensevgn groundn cmvg vss rhigh w=1u l=68u m=1 b=0
* estimated wire load
XCwgroundn groundn vss cparasitic c=5f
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
* error pair, offset only shifts bias
XQcpa cpa middle cptail vss npn13G2 Nx=1
* error pair, offset only shifts bias
XQcpb cpb reference cptail vss npn13G2 Nx=1
* unit tail for product amplifier
XMcptail cptail vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* cascode holds VCE below 1.5 V
XMcpcasa cpmirror vcas cpa vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
* cascode holds VCE below 1.5 V
XMcpcasb cpl vcas cpb vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
* mirror load, unit geometry
XMcpdiode cpmirror cpmirror vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
* mirror load, unit geometry
XMcpout cpl cpmirror vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
* product loop dominant pole
XCcpl cpl vdd cap_cmim w=8u l=8u m=1
* error pair, offset 2 mV fine
XQcma cma cmin cmea vss npn13G2 Nx=1
* error pair, offset 2 mV fine
XQcmb cmb cmvg cmeb vss npn13G2 Nx=1
* 10 kOhm degeneration slows loop
XRcmea cmea cmtail vss rppd w=1u l=38u m=1 b=0
* 10 kOhm degeneration slows loop
XRcmeb cmeb cmtail vss rppd w=1u l=38u m=1 b=0
* unit tail for level amplifier
XMcmtail cmtail vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* long cascode leaves drain room
XMcmcasa cmmirror vcas cma vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* long cascode leaves drain room
XMcmcasb cml vcas cmb vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* mirror load, unit geometry
XMcmdiode cmmirror cmmirror vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
* mirror load, unit geometry
XMcmout cml cmmirror vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
* level loop dominant pole
XCcml cml vss cap_cmim w=14u l=14u m=1
.ends
