.subckt splitter inp inn lp ln vbn vbp vcas vdd vss
* half unit source feeds the sink line
XMlinesource line vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
* sink line diode, same geometry as its outputs
XMlinediode line line linedeg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* 25 kOhm, 0.25 V of degeneration
XRlinedeg linedeg vss vss rppd w=0.5u l=47.5u m=1 b=0
* diode keeps the follower under 1.5 V
XQcascodetop vdd vdd cascodetop vss npn13G2 Nx=1
* follower makes the npn cascode base
XQcascodebase cascodetop vcas cascodebase vss npn13G2 Nx=1
* half unit sink for the cascode base
XMcascodebase cascodebase vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
* two units set the reference stack current
XMstacksource product vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
* 16 units at 2 I_o match 4 units at I_o/2
XQstackuppera product product stackmid vss npn13G2 Nx=4
* 16 units at 2 I_o match 4 units at I_o/2
XQstackupperb product product stackmid vss npn13G2 Nx=4
* 16 units at 2 I_o match 4 units at I_o/2
XQstackupperc product product stackmid vss npn13G2 Nx=4
* 16 units at 2 I_o match 4 units at I_o/2
XQstackupperd product product stackmid vss npn13G2 Nx=4
* 16 units at 2 I_o match 4 units at I_o/2
XQstacklowera stackmid stackmid replica vss npn13G2 Nx=4
* 16 units at 2 I_o match 4 units at I_o/2
XQstacklowerb stackmid stackmid replica vss npn13G2 Nx=4
* 16 units at 2 I_o match 4 units at I_o/2
XQstacklowerc stackmid stackmid replica vss npn13G2 Nx=4
* 16 units at 2 I_o match 4 units at I_o/2
XQstacklowerd stackmid stackmid replica vss npn13G2 Nx=4
* copies the sense junction of each side
XQreplicaa cascodebase vcommon replica vss npn13G2 Nx=1
* copies the sense junction of each side
XQreplicab cascodebase vcommon replica vss npn13G2 Nx=1
* copies the sense junction of each side
XQreplicac cascodebase vcommon replica vss npn13G2 Nx=1
* copies the sense junction of each side
XQreplicad cascodebase vcommon replica vss npn13G2 Nx=1
* sinks the stack current
XMreplicasinka replica vbn vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1
* sinks the replica sense current
XMreplicasinkb replica line replicadeg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* 25 kOhm, 0.25 V of degeneration
XRreplicadeg replicadeg vss vss rppd w=0.5u l=47.5u m=1 b=0
* V/I resistor, with the source sets the gain
XRinp inp groundp vss rppd w=2u l=6.4u m=1 b=0
* estimated wire load
XCwiregroundp groundp vss cparasitic c=5f
* 4 units, virtual ground match
XQsensepa sensep vcommon groundp vss npn13G2 Nx=1
* 4 units, virtual ground match
XQsensepb sensep vcommon groundp vss npn13G2 Nx=1
* 4 units, virtual ground match
XQsensepc sensep vcommon groundp vss npn13G2 Nx=1
* 4 units, virtual ground match
XQsensepd sensep vcommon groundp vss npn13G2 Nx=1
* wide cascode leaves the sense junction 0.5 V
XMsensecasp kp vcas sensep vss sg13_hv_nmos w=20u l=0.5u ng=1 m=1
* half unit, sense current
XMksourcep kp vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
* returns the sense current
XMgroundsinkp groundp line groundpdeg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* 25 kOhm, 0.25 V of degeneration
XRgroundpdeg groundpdeg vss vss rppd w=0.5u l=47.5u m=1 b=0
* dominant pole of the product loop
XCkp kp vss cap_cmim w=5u l=5u m=1
* first follower from the gain node
XQfollowp topp kp followp vss npn13G2 Nx=1
* half unit sink
XMfollowsinkp followp vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
* second follower drives the sink bases
XQdrivep driveep followp ap vss npn13G2 Nx=1
* cascode holds the driver under 1.5 V
XMdrivecasp vdd vcas driveep vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
* wire between cascode and driver
XCwiredrivep driveep vss cparasitic c=1f
* half unit sink
XMdrivesinkp ap vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
* 4 units, sink of the product pair
XQsinkpa groundp ap vss vss npn13G2 Nx=1
* 4 units, sink of the product pair
XQsinkpb groundp ap vss vss npn13G2 Nx=1
* 4 units, sink of the product pair
XQsinkpc groundp ap vss vss npn13G2 Nx=1
* 4 units, sink of the product pair
XQsinkpd groundp ap vss vss npn13G2 Nx=1
* 4 units, copy of the sink for the loop
XQcopypa copyp ap vss vss npn13G2 Nx=1
* 4 units, copy of the sink for the loop
XQcopypb copyp ap vss vss npn13G2 Nx=1
* 4 units, copy of the sink for the loop
XQcopypc copyp ap vss vss npn13G2 Nx=1
* 4 units, copy of the sink for the loop
XQcopypd copyp ap vss vss npn13G2 Nx=1
* npn cascode keeps the copy fast
XQcopycasp midp cascodebase copyp vss npn13G2 Nx=4
* 4 units, second junction of the product loop
XQlooppa topp product midp vss npn13G2 Nx=1
* 4 units, second junction of the product loop
XQlooppb topp product midp vss npn13G2 Nx=1
* 4 units, second junction of the product loop
XQlooppc topp product midp vss npn13G2 Nx=1
* 4 units, second junction of the product loop
XQlooppd topp product midp vss npn13G2 Nx=1
* 4 units, source of the product pair
XQsourcepa topp midp groundp vss npn13G2 Nx=1
* 4 units, source of the product pair
XQsourcepb topp midp groundp vss npn13G2 Nx=1
* 4 units, source of the product pair
XQsourcepc topp midp groundp vss npn13G2 Nx=1
* 4 units, source of the product pair
XQsourcepd topp midp groundp vss npn13G2 Nx=1
* estimated wire load
XCwiremidp midp vss cparasitic c=3f
* 4 units, copy of the sink for the output
XQoutcopypa outcopyp ap vss vss npn13G2 Nx=1
* 4 units, copy of the sink for the output
XQoutcopypb outcopyp ap vss vss npn13G2 Nx=1
* 4 units, copy of the sink for the output
XQoutcopypc outcopyp ap vss vss npn13G2 Nx=1
* 4 units, copy of the sink for the output
XQoutcopypd outcopyp ap vss vss npn13G2 Nx=1
* npn cascode keeps the copy fast
XQoutcasp logp cascodebase outcopyp vss npn13G2 Nx=4
* 4 units, log junction under vcas
XQlogpa topp vcas logp vss npn13G2 Nx=1
* 4 units, log junction under vcas
XQlogpb topp vcas logp vss npn13G2 Nx=1
* 4 units, log junction under vcas
XQlogpc topp vcas logp vss npn13G2 Nx=1
* 4 units, log junction under vcas
XQlogpd topp vcas logp vss npn13G2 Nx=1
* diode keeps every collector on top under 1.5 V
XQtopp vdd vdd topp vss npn13G2 Nx=4
* 4 units, output follower
XQoutpa outcep logp ln vss npn13G2 Nx=1
* 4 units, output follower
XQoutpb outcep logp ln vss npn13G2 Nx=1
* 4 units, output follower
XQoutpc outcep logp ln vss npn13G2 Nx=1
* 4 units, output follower
XQoutpd outcep logp ln vss npn13G2 Nx=1
* wide cascode leaves the follower 0.5 V
XMoutcasp vdd vcas outcep vss sg13_hv_nmos w=20u l=0.5u ng=1 m=1
* wire between cascode and follower
XCwireoutp outcep vss cparasitic c=1f
* unit output sink
XMoutsinkpa ln line outdegpa vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* 25 kOhm, 0.25 V of degeneration
XRoutdegpa outdegpa vss vss rppd w=0.5u l=47.5u m=1 b=0
* unit output sink
XMoutsinkpb ln line outdegpb vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* 25 kOhm, 0.25 V of degeneration
XRoutdegpb outdegpb vss vss rppd w=0.5u l=47.5u m=1 b=0
* estimated wire load
XCwireln ln vss cparasitic c=5f
* V/I resistor, with the source sets the gain
XRinn inn groundn vss rppd w=2u l=6.4u m=1 b=0
* estimated wire load
XCwiregroundn groundn vss cparasitic c=5f
* 4 units, virtual ground match
XQsensena sensen vcommon groundn vss npn13G2 Nx=1
* 4 units, virtual ground match
XQsensenb sensen vcommon groundn vss npn13G2 Nx=1
* 4 units, virtual ground match
XQsensenc sensen vcommon groundn vss npn13G2 Nx=1
* 4 units, virtual ground match
XQsensend sensen vcommon groundn vss npn13G2 Nx=1
* wide cascode leaves the sense junction 0.5 V
XMsensecasn kn vcas sensen vss sg13_hv_nmos w=20u l=0.5u ng=1 m=1
* half unit, sense current
XMksourcen kn vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
* returns the sense current
XMgroundsinkn groundn line groundndeg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* 25 kOhm, 0.25 V of degeneration
XRgroundndeg groundndeg vss vss rppd w=0.5u l=47.5u m=1 b=0
* dominant pole of the product loop
XCkn kn vss cap_cmim w=5u l=5u m=1
* first follower from the gain node
XQfollown topn kn follown vss npn13G2 Nx=1
* half unit sink
XMfollowsinkn follown vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
* second follower drives the sink bases
XQdriven driveen follown an vss npn13G2 Nx=1
* cascode holds the driver under 1.5 V
XMdrivecasn vdd vcas driveen vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
* wire between cascode and driver
XCwiredriven driveen vss cparasitic c=1f
* half unit sink
XMdrivesinkn an vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
* 4 units, sink of the product pair
XQsinkna groundn an vss vss npn13G2 Nx=1
* 4 units, sink of the product pair
XQsinknb groundn an vss vss npn13G2 Nx=1
* 4 units, sink of the product pair
XQsinknc groundn an vss vss npn13G2 Nx=1
* 4 units, sink of the product pair
XQsinknd groundn an vss vss npn13G2 Nx=1
* 4 units, copy of the sink for the loop
XQcopyna copyn an vss vss npn13G2 Nx=1
* 4 units, copy of the sink for the loop
XQcopynb copyn an vss vss npn13G2 Nx=1
* 4 units, copy of the sink for the loop
XQcopync copyn an vss vss npn13G2 Nx=1
* 4 units, copy of the sink for the loop
XQcopynd copyn an vss vss npn13G2 Nx=1
* npn cascode keeps the copy fast
XQcopycasn midn cascodebase copyn vss npn13G2 Nx=4
* 4 units, second junction of the product loop
XQloopna topn product midn vss npn13G2 Nx=1
* 4 units, second junction of the product loop
XQloopnb topn product midn vss npn13G2 Nx=1
* 4 units, second junction of the product loop
XQloopnc topn product midn vss npn13G2 Nx=1
* 4 units, second junction of the product loop
XQloopnd topn product midn vss npn13G2 Nx=1
* 4 units, source of the product pair
XQsourcena topn midn groundn vss npn13G2 Nx=1
* 4 units, source of the product pair
XQsourcenb topn midn groundn vss npn13G2 Nx=1
* 4 units, source of the product pair
XQsourcenc topn midn groundn vss npn13G2 Nx=1
* 4 units, source of the product pair
XQsourcend topn midn groundn vss npn13G2 Nx=1
* estimated wire load
XCwiremidn midn vss cparasitic c=3f
* 4 units, copy of the sink for the output
XQoutcopyna outcopyn an vss vss npn13G2 Nx=1
* 4 units, copy of the sink for the output
XQoutcopynb outcopyn an vss vss npn13G2 Nx=1
* 4 units, copy of the sink for the output
XQoutcopync outcopyn an vss vss npn13G2 Nx=1
* 4 units, copy of the sink for the output
XQoutcopynd outcopyn an vss vss npn13G2 Nx=1
* npn cascode keeps the copy fast
XQoutcasn logn cascodebase outcopyn vss npn13G2 Nx=4
* 4 units, log junction under vcas
XQlogna topn vcas logn vss npn13G2 Nx=1
* 4 units, log junction under vcas
XQlognb topn vcas logn vss npn13G2 Nx=1
* 4 units, log junction under vcas
XQlognc topn vcas logn vss npn13G2 Nx=1
* 4 units, log junction under vcas
XQlognd topn vcas logn vss npn13G2 Nx=1
* diode keeps every collector on top under 1.5 V
XQtopn vdd vdd topn vss npn13G2 Nx=4
* 4 units, output follower
XQoutna outcen logn lp vss npn13G2 Nx=1
* 4 units, output follower
XQoutnb outcen logn lp vss npn13G2 Nx=1
* 4 units, output follower
XQoutnc outcen logn lp vss npn13G2 Nx=1
* 4 units, output follower
XQoutnd outcen logn lp vss npn13G2 Nx=1
* wide cascode leaves the follower 0.5 V
XMoutcasn vdd vcas outcen vss sg13_hv_nmos w=20u l=0.5u ng=1 m=1
* wire between cascode and follower
XCwireoutn outcen vss cparasitic c=1f
* unit output sink
XMoutsinkna lp line outdegna vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* 25 kOhm, 0.25 V of degeneration
XRoutdegna outdegna vss vss rppd w=0.5u l=47.5u m=1 b=0
* unit output sink
XMoutsinknb lp line outdegnb vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* 25 kOhm, 0.25 V of degeneration
XRoutdegnb outdegnb vss vss rppd w=0.5u l=47.5u m=1 b=0
* estimated wire load
XCwirelp lp vss cparasitic c=5f
* 100 kOhm senses the input level
XRsenseinp inp cmin vss rhigh w=1u l=68u m=1 b=0
* 100 kOhm senses the virtual ground
XRsensegroundp groundp cmground vss rhigh w=1u l=68u m=1 b=0
* 100 kOhm senses the input level
XRsenseinn inn cmin vss rhigh w=1u l=68u m=1 b=0
* 100 kOhm senses the virtual ground
XRsensegroundn groundn cmground vss rhigh w=1u l=68u m=1 b=0
* error pair, no tail device to saturate
XQcma cmae cmin cmea vss npn13G2 Nx=2
* error pair, no tail device to saturate
XQcmb cmbe cmground cmeb vss npn13G2 Nx=2
* 45 kOhm to vss, 10 uA at 1.2 V and slow loop
XRcmea cmea vss vss rppd w=0.5u l=85.5u m=1 b=0
* 45 kOhm to vss, 10 uA at 1.2 V and slow loop
XRcmeb cmeb vss vss rppd w=0.5u l=85.5u m=1 b=0
* cascode holds the pair under 1.5 V
XMcmcasa cmmirror vcas cmae vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
* cascode holds the pair under 1.5 V
XMcmcasb vcommon vcas cmbe vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
* wire between cascode and pair
XCwirecma cmae vss cparasitic c=1f
* wire between cascode and pair
XCwirecmb cmbe vss cparasitic c=1f
* mirror load, unit geometry
XMcmdiode cmmirror cmmirror vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
* mirror load, unit geometry
XMcmout vcommon cmmirror vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
* dominant pole of the common-mode loop
XCcm vcommon vss cap_cmim w=20u l=20u m=1
* estimated wire load
XCwirevcommon vcommon vss cparasitic c=5f
.ends
