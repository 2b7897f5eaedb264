* translinear splitter, second draft: each half's product stack stands on its own virtual ground
.subckt splitter inp inn lp ln vbn vbp vcas vdd vss
* degenerated bias lines
XMlinesource line vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
XMlinediode line line linedeg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRlinedeg linedeg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMplinesink pline line plinesinkdeg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRplinesinkdeg plinesinkdeg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMplinediode pline pline plinedeg vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XRplinedeg vdd plinedeg vss rppd w=0.5u l=47.5u m=1 b=0
XQcascodetop vdd vdd cascodetop vss npn13G2 Nx=1
XQcascodebase cascodetop vcas cascodebase vss npn13G2 Nx=1
XMcascodesink cascodebase line cascodesinkdeg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRcascodesinkdeg cascodesinkdeg vss vss rppd w=0.5u l=47.5u m=1 b=0
* half p
XRinp inp groundp vss rppd w=2u l=6.4u m=1 b=0
XCwiregroundp groundp vss cparasitic c=5f
XQsensepa sensep vcommon groundp vss npn13G2 Nx=1
XQsensepb sensep vcommon groundp vss npn13G2 Nx=1
XQsensepc sensep vcommon groundp vss npn13G2 Nx=1
XQsensepd sensep vcommon groundp vss npn13G2 Nx=1
XMsensecasp kp vcas sensep vss sg13_hv_nmos w=20u l=0.5u ng=1 m=1
XMksourcep0 kp pline ksourcep0deg vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XRksourcep0deg vdd ksourcep0deg vss rppd w=0.5u l=47.5u m=1 b=0
XMgroundsinkp0 groundp line groundsinkp0deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRgroundsinkp0deg groundsinkp0deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMksourcep1 kp pline ksourcep1deg vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XRksourcep1deg vdd ksourcep1deg vss rppd w=0.5u l=47.5u m=1 b=0
XMgroundsinkp1 groundp line groundsinkp1deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRgroundsinkp1deg groundsinkp1deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMksourcep2 kp pline ksourcep2deg vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XRksourcep2deg vdd ksourcep2deg vss rppd w=0.5u l=47.5u m=1 b=0
XMgroundsinkp2 groundp line groundsinkp2deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRgroundsinkp2deg groundsinkp2deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMksourcep3 kp pline ksourcep3deg vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XRksourcep3deg vdd ksourcep3deg vss rppd w=0.5u l=47.5u m=1 b=0
XMgroundsinkp3 groundp line groundsinkp3deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRgroundsinkp3deg groundsinkp3deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMstacksinkp groundp line stacksinkpdeg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRstacksinkpdeg stacksinkpdeg vss vss rppd w=0.5u l=47.5u m=1 b=0
XCkp kp vss cap_cmim w=24u l=24u m=1
XQfollowpa followcp kp followp vss npn13G2 Nx=1
XQfollowpb followcp kp followp vss npn13G2 Nx=1
XQfollowpc followcp kp followp vss npn13G2 Nx=1
XQfollowpd followcp kp followp vss npn13G2 Nx=1
XMfollowcasp vdd vcas followcp vss sg13_hv_nmos w=20u l=0.5u ng=1 m=1
XMfollowsinkp followp line followsinkpdeg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRfollowsinkpdeg followsinkpdeg vss vss rppd w=0.5u l=47.5u m=1 b=0
XQdrivepa drivecp followp ap vss npn13G2 Nx=1
XQdrivepb drivecp followp ap vss npn13G2 Nx=1
XQdrivepc drivecp followp ap vss npn13G2 Nx=1
XQdrivepd drivecp followp ap vss npn13G2 Nx=1
XMdrivecasp vdd vcas drivecp vss sg13_hv_nmos w=20u l=0.5u ng=1 m=1
XMdrivesinkp0 ap line drivesinkp0deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRdrivesinkp0deg drivesinkp0deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XQsinkpa groundp ap vss vss npn13G2 Nx=1
XQsinkpb groundp ap vss vss npn13G2 Nx=1
XQsinkpc groundp ap vss vss npn13G2 Nx=1
XQsinkpd groundp ap vss vss npn13G2 Nx=1
XQcopyp0a copyp ap vss vss npn13G2 Nx=1
XQcopyp0b copyp ap vss vss npn13G2 Nx=1
XQcopyp0c copyp ap vss vss npn13G2 Nx=1
XQcopyp0d copyp ap vss vss npn13G2 Nx=1
XQcopyp1a copyp ap vss vss npn13G2 Nx=1
XQcopyp1b copyp ap vss vss npn13G2 Nx=1
XQcopyp1c copyp ap vss vss npn13G2 Nx=1
XQcopyp1d copyp ap vss vss npn13G2 Nx=1
XQcopycasp midp cascodebase copyp vss npn13G2 Nx=8
XMstacksourcep productp pline stacksourcepdeg vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XRstacksourcepdeg vdd stacksourcepdeg vss rppd w=0.5u l=47.5u m=1 b=0
XQstackupperpa productp productp stackmidp vss npn13G2 Nx=1
XQstackupperpb productp productp stackmidp vss npn13G2 Nx=1
XQstackupperpc productp productp stackmidp vss npn13G2 Nx=1
XQstackupperpd productp productp stackmidp vss npn13G2 Nx=1
XQstacklowerpa stackmidp stackmidp groundp vss npn13G2 Nx=1
XQstacklowerpb stackmidp stackmidp groundp vss npn13G2 Nx=1
XQstacklowerpc stackmidp stackmidp groundp vss npn13G2 Nx=1
XQstacklowerpd stackmidp stackmidp groundp vss npn13G2 Nx=1
XQloopp0a topp productp midp vss npn13G2 Nx=1
XQloopp0b topp productp midp vss npn13G2 Nx=1
XQloopp0c topp productp midp vss npn13G2 Nx=1
XQloopp0d topp productp midp vss npn13G2 Nx=1
XQloopp1a topp productp midp vss npn13G2 Nx=1
XQloopp1b topp productp midp vss npn13G2 Nx=1
XQloopp1c topp productp midp vss npn13G2 Nx=1
XQloopp1d topp productp midp vss npn13G2 Nx=1
XQsourcepa sourcecp midp groundp vss npn13G2 Nx=1
XQsourcepb sourcecp midp groundp vss npn13G2 Nx=1
XQsourcepc sourcecp midp groundp vss npn13G2 Nx=1
XQsourcepd sourcecp midp groundp vss npn13G2 Nx=1
XMsourcecasp vdd vcas sourcecp vss sg13_hv_nmos w=20u l=0.5u ng=1 m=1
XQoutcopypa outcopyp ap vss vss npn13G2 Nx=1
XQoutcopypb outcopyp ap vss vss npn13G2 Nx=1
XQoutcopypc outcopyp ap vss vss npn13G2 Nx=1
XQoutcopypd outcopyp ap vss vss npn13G2 Nx=1
XQoutcasp logp cascodebase outcopyp vss npn13G2 Nx=4
XQlogpa topp vcas logp vss npn13G2 Nx=4
XQlogpb topp vcas logp vss npn13G2 Nx=4
XQlogpc topp vcas logp vss npn13G2 Nx=4
XQlogpd topp vcas logp vss npn13G2 Nx=4
XQtopp vdd vdd topp vss npn13G2 Nx=4
XQoutpa outcp logp ln vss npn13G2 Nx=4
XQoutpb outcp logp ln vss npn13G2 Nx=4
XQoutpc outcp logp ln vss npn13G2 Nx=4
XQoutpd outcp logp ln vss npn13G2 Nx=4
XMoutcasp vdd vcas outcp vss sg13_hv_nmos w=20u l=0.5u ng=1 m=1
XMoutsinkpa ln line outsinkpadeg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRoutsinkpadeg outsinkpadeg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMoutsinkpb ln line outsinkpbdeg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRoutsinkpbdeg outsinkpbdeg vss vss rppd w=0.5u l=47.5u m=1 b=0
XCwireln ln vss cparasitic c=5f
* half n
XRinn inn groundn vss rppd w=2u l=6.4u m=1 b=0
XCwiregroundn groundn vss cparasitic c=5f
XQsensena sensen vcommon groundn vss npn13G2 Nx=1
XQsensenb sensen vcommon groundn vss npn13G2 Nx=1
XQsensenc sensen vcommon groundn vss npn13G2 Nx=1
XQsensend sensen vcommon groundn vss npn13G2 Nx=1
XMsensecasn kn vcas sensen vss sg13_hv_nmos w=20u l=0.5u ng=1 m=1
XMksourcen0 kn pline ksourcen0deg vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XRksourcen0deg vdd ksourcen0deg vss rppd w=0.5u l=47.5u m=1 b=0
XMgroundsinkn0 groundn line groundsinkn0deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRgroundsinkn0deg groundsinkn0deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMksourcen1 kn pline ksourcen1deg vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XRksourcen1deg vdd ksourcen1deg vss rppd w=0.5u l=47.5u m=1 b=0
XMgroundsinkn1 groundn line groundsinkn1deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRgroundsinkn1deg groundsinkn1deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMksourcen2 kn pline ksourcen2deg vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XRksourcen2deg vdd ksourcen2deg vss rppd w=0.5u l=47.5u m=1 b=0
XMgroundsinkn2 groundn line groundsinkn2deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRgroundsinkn2deg groundsinkn2deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMksourcen3 kn pline ksourcen3deg vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XRksourcen3deg vdd ksourcen3deg vss rppd w=0.5u l=47.5u m=1 b=0
XMgroundsinkn3 groundn line groundsinkn3deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRgroundsinkn3deg groundsinkn3deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMstacksinkn groundn line stacksinkndeg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRstacksinkndeg stacksinkndeg vss vss rppd w=0.5u l=47.5u m=1 b=0
XCkn kn vss cap_cmim w=24u l=24u m=1
XQfollowna followcn kn follown vss npn13G2 Nx=1
XQfollownb followcn kn follown vss npn13G2 Nx=1
XQfollownc followcn kn follown vss npn13G2 Nx=1
XQfollownd followcn kn follown vss npn13G2 Nx=1
XMfollowcasn vdd vcas followcn vss sg13_hv_nmos w=20u l=0.5u ng=1 m=1
XMfollowsinkn follown line followsinkndeg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRfollowsinkndeg followsinkndeg vss vss rppd w=0.5u l=47.5u m=1 b=0
XQdrivena drivecn follown an vss npn13G2 Nx=1
XQdrivenb drivecn follown an vss npn13G2 Nx=1
XQdrivenc drivecn follown an vss npn13G2 Nx=1
XQdrivend drivecn follown an vss npn13G2 Nx=1
XMdrivecasn vdd vcas drivecn vss sg13_hv_nmos w=20u l=0.5u ng=1 m=1
XMdrivesinkn0 an line drivesinkn0deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRdrivesinkn0deg drivesinkn0deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XQsinkna groundn an vss vss npn13G2 Nx=1
XQsinknb groundn an vss vss npn13G2 Nx=1
XQsinknc groundn an vss vss npn13G2 Nx=1
XQsinknd groundn an vss vss npn13G2 Nx=1
XQcopyn0a copyn an vss vss npn13G2 Nx=1
XQcopyn0b copyn an vss vss npn13G2 Nx=1
XQcopyn0c copyn an vss vss npn13G2 Nx=1
XQcopyn0d copyn an vss vss npn13G2 Nx=1
XQcopyn1a copyn an vss vss npn13G2 Nx=1
XQcopyn1b copyn an vss vss npn13G2 Nx=1
XQcopyn1c copyn an vss vss npn13G2 Nx=1
XQcopyn1d copyn an vss vss npn13G2 Nx=1
XQcopycasn midn cascodebase copyn vss npn13G2 Nx=8
XMstacksourcen productn pline stacksourcendeg vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XRstacksourcendeg vdd stacksourcendeg vss rppd w=0.5u l=47.5u m=1 b=0
XQstackupperna productn productn stackmidn vss npn13G2 Nx=1
XQstackuppernb productn productn stackmidn vss npn13G2 Nx=1
XQstackuppernc productn productn stackmidn vss npn13G2 Nx=1
XQstackuppernd productn productn stackmidn vss npn13G2 Nx=1
XQstacklowerna stackmidn stackmidn groundn vss npn13G2 Nx=1
XQstacklowernb stackmidn stackmidn groundn vss npn13G2 Nx=1
XQstacklowernc stackmidn stackmidn groundn vss npn13G2 Nx=1
XQstacklowernd stackmidn stackmidn groundn vss npn13G2 Nx=1
XQloopn0a topn productn midn vss npn13G2 Nx=1
XQloopn0b topn productn midn vss npn13G2 Nx=1
XQloopn0c topn productn midn vss npn13G2 Nx=1
XQloopn0d topn productn midn vss npn13G2 Nx=1
XQloopn1a topn productn midn vss npn13G2 Nx=1
XQloopn1b topn productn midn vss npn13G2 Nx=1
XQloopn1c topn productn midn vss npn13G2 Nx=1
XQloopn1d topn productn midn vss npn13G2 Nx=1
XQsourcena sourcecn midn groundn vss npn13G2 Nx=1
XQsourcenb sourcecn midn groundn vss npn13G2 Nx=1
XQsourcenc sourcecn midn groundn vss npn13G2 Nx=1
XQsourcend sourcecn midn groundn vss npn13G2 Nx=1
XMsourcecasn vdd vcas sourcecn vss sg13_hv_nmos w=20u l=0.5u ng=1 m=1
XQoutcopyna outcopyn an vss vss npn13G2 Nx=1
XQoutcopynb outcopyn an vss vss npn13G2 Nx=1
XQoutcopync outcopyn an vss vss npn13G2 Nx=1
XQoutcopynd outcopyn an vss vss npn13G2 Nx=1
XQoutcasn logn cascodebase outcopyn vss npn13G2 Nx=4
XQlogna topn vcas logn vss npn13G2 Nx=4
XQlognb topn vcas logn vss npn13G2 Nx=4
XQlognc topn vcas logn vss npn13G2 Nx=4
XQlognd topn vcas logn vss npn13G2 Nx=4
XQtopn vdd vdd topn vss npn13G2 Nx=4
XQoutna outcn logn lp vss npn13G2 Nx=4
XQoutnb outcn logn lp vss npn13G2 Nx=4
XQoutnc outcn logn lp vss npn13G2 Nx=4
XQoutnd outcn logn lp vss npn13G2 Nx=4
XMoutcasn vdd vcas outcn vss sg13_hv_nmos w=20u l=0.5u ng=1 m=1
XMoutsinkna lp line outsinknadeg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRoutsinknadeg outsinknadeg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMoutsinknb lp line outsinknbdeg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRoutsinknbdeg outsinknbdeg vss vss rppd w=0.5u l=47.5u m=1 b=0
XCwirelp lp vss cparasitic c=5f
* common-mode loop
XRsenseinp inp cmin vss rhigh w=1u l=68u m=1 b=0
XRsensegroundp groundp cmground vss rhigh w=1u l=68u m=1 b=0
XRsenseinn inn cmin vss rhigh w=1u l=68u m=1 b=0
XRsensegroundn groundn cmground vss rhigh w=1u l=68u m=1 b=0
XQcma cmae cmin cmea vss npn13G2 Nx=2
XQcmb cmbe cmground cmeb vss npn13G2 Nx=2
XRcmea cmea vss vss rppd w=0.5u l=85.5u m=1 b=0
XRcmeb cmeb vss vss rppd w=0.5u l=85.5u m=1 b=0
XMcmcasa cmmirror vcas cmae vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
XMcmcasb vcommon vcas cmbe vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
XMcmdiode cmmirror cmmirror vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XMcmout vcommon cmmirror vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XCcm vcommon vss cap_cmim w=20u l=20u m=1
.ends
