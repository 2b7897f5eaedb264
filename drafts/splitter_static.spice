* translinear splitter, static product loop referred to the sense base
.subckt splitter inp inn lp ln vbn vbp vcas vdd vss

* degenerated bias lines, one I_o/2 unit each
XMlinesource line vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
XMlinediode line line linedeg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRlinedeg linedeg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMplinesink pline line plinesinkdeg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRplinesinkdeg plinesinkdeg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMplinediode pline pline plinedeg vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XRplinedeg vdd plinedeg vss rppd w=0.5u l=47.5u m=1 b=0

* source cascode base, 0.5 V under vdd
XRhigh vdd high vss rppd w=0.5u l=95u m=1 b=0
XMhighsink0 high line highsink0deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRhighsink0deg highsink0deg vss vss rppd w=0.5u l=47.5u m=1 b=0

* half p: sense junction holds groundp
XRinp inp groundp vss rppd w=2u l=6.4u m=1 b=0
XCwiregroundp groundp vss cparasitic c=5f
XQsensepa kp vcommon groundp vss npn13G2 Nx=1
XQsensepb kp vcommon groundp vss npn13G2 Nx=1
XQsensepc kp vcommon groundp vss npn13G2 Nx=1
XQsensepd kp vcommon groundp vss npn13G2 Nx=1
XMksourcep0 kp pline ksourcep0deg vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XRksourcep0deg vdd ksourcep0deg vss rppd w=0.5u l=47.5u m=1 b=0
XMksourcep1 kp pline ksourcep1deg vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XRksourcep1deg vdd ksourcep1deg vss rppd w=0.5u l=47.5u m=1 b=0
XMgroundsinkp0 groundp line groundsinkp0deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRgroundsinkp0deg groundsinkp0deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMgroundsinkp1 groundp line groundsinkp1deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRgroundsinkp1deg groundsinkp1deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XCkp kp vss cap_cmim w=8u l=8u m=1

* followers from k to the sink base, and to the copy base 16x denser
XQtopp vdd vdd topp vss npn13G2 Nx=4
XQfirstpa topp kp followp vss npn13G2 Nx=1
XQfirstpb topp kp followp vss npn13G2 Nx=1
XQfirstpc topp kp followp vss npn13G2 Nx=1
XQfirstpd topp kp followp vss npn13G2 Nx=1
XMfirstsinkp0 followp line firstsinkp0deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRfirstsinkp0deg firstsinkp0deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMfirstsinkp1 followp line firstsinkp1deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRfirstsinkp1deg firstsinkp1deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMcasp vdd vcas casp vss sg13_hv_nmos w=20u l=0.5u ng=1 m=1
XQdrivepa casp followp ap vss npn13G2 Nx=1
XQdrivepb casp followp ap vss npn13G2 Nx=1
XQdrivepc casp followp ap vss npn13G2 Nx=1
XQdrivepd casp followp ap vss npn13G2 Nx=1
XMdrivesinkp0 ap line drivesinkp0deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRdrivesinkp0deg drivesinkp0deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMdrivesinkp1 ap line drivesinkp1deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRdrivesinkp1deg drivesinkp1deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMdrivesinkp2 ap line drivesinkp2deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRdrivesinkp2deg drivesinkp2deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMdrivesinkp3 ap line drivesinkp3deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRdrivesinkp3deg drivesinkp3deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XQcopydrivepa casp followp acopyp vss npn13G2 Nx=1
XQcopydrivepb casp followp acopyp vss npn13G2 Nx=1
XQcopydrivepc casp followp acopyp vss npn13G2 Nx=1
XQcopydrivepd casp followp acopyp vss npn13G2 Nx=1
XQcopydrivepe casp followp acopyp vss npn13G2 Nx=1
XQcopydrivepf casp followp acopyp vss npn13G2 Nx=1
XQcopydrivepg casp followp acopyp vss npn13G2 Nx=1
XQcopydriveph casp followp acopyp vss npn13G2 Nx=1
XQcopydrivepi casp followp acopyp vss npn13G2 Nx=1
XQcopydrivepj casp followp acopyp vss npn13G2 Nx=1
XQcopydrivepk casp followp acopyp vss npn13G2 Nx=1
XQcopydrivepl casp followp acopyp vss npn13G2 Nx=1
XQcopydrivepm casp followp acopyp vss npn13G2 Nx=1
XQcopydrivepn casp followp acopyp vss npn13G2 Nx=1
XQcopydrivepo casp followp acopyp vss npn13G2 Nx=1
XQcopydrivepp casp followp acopyp vss npn13G2 Nx=1
XMcopydrivesinkp0 acopyp line copydrivesinkp0deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRcopydrivesinkp0deg copydrivesinkp0deg vss vss rppd w=0.5u l=47.5u m=1 b=0

* split: sink on ap, source from the static loop
XQsinkpa groundp ap vss vss npn13G2 Nx=1
XQsinkpb groundp ap vss vss npn13G2 Nx=1
XQsinkpc groundp ap vss vss npn13G2 Nx=1
XQsinkpd groundp ap vss vss npn13G2 Nx=1
XQcopyp midp acopyp vss vss npn13G2 Nx=1
* The loop junction's collector current is the copy, so it also makes the output log.
XQloopp logp vcommon midp vss npn13G2 Nx=1
XQreplicapa casp midp lowp vss npn13G2 Nx=1
XQreplicapb casp midp lowp vss npn13G2 Nx=1
XQreplicapc casp midp lowp vss npn13G2 Nx=1
XQreplicapd casp midp lowp vss npn13G2 Nx=1
* One plain sink: lowp sits only 0.44 V up at tt, and six line sinks lagged it by 0.19 ns.
XMlowsinkp lowp vbn vss vss sg13_hv_nmos w=12u l=2u ng=1 m=1
XQstacklowerpa stackp stackp lowp vss npn13G2 Nx=1
XQstacklowerpb stackp stackp lowp vss npn13G2 Nx=1
XQstacklowerpc stackp stackp lowp vss npn13G2 Nx=1
XQstacklowerpd stackp stackp lowp vss npn13G2 Nx=1
XQstackupperpa bp bp stackp vss npn13G2 Nx=1
XQstackupperpb bp bp stackp vss npn13G2 Nx=1
XQstackupperpc bp bp stackp vss npn13G2 Nx=1
XQstackupperpd bp bp stackp vss npn13G2 Nx=1
XMstacksourcep0 bp pline stacksourcep0deg vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XRstacksourcep0deg vdd stacksourcep0deg vss rppd w=0.5u l=47.5u m=1 b=0
XMstacksourcep1 bp pline stacksourcep1deg vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XRstacksourcep1deg vdd stacksourcep1deg vss rppd w=0.5u l=47.5u m=1 b=0
XMstacksourcep2 bp pline stacksourcep2deg vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XRstacksourcep2deg vdd stacksourcep2deg vss rppd w=0.5u l=47.5u m=1 b=0
XMstacksourcep3 bp pline stacksourcep3deg vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XRstacksourcep3deg vdd stacksourcep3deg vss rppd w=0.5u l=47.5u m=1 b=0
XQsourcepa sourcecp bp groundp vss npn13G2 Nx=1
XQsourcepb sourcecp bp groundp vss npn13G2 Nx=1
XQsourcepc sourcecp bp groundp vss npn13G2 Nx=1
XQsourcepd sourcecp bp groundp vss npn13G2 Nx=1
XQsourcecasp vdd high sourcecp vss npn13G2 Nx=4

* the copy's collector current gives the inverted log for the other port
XQlogpa topp vcas logp vss npn13G2 Nx=1
XQlogpb topp vcas logp vss npn13G2 Nx=1
XQlogpc topp vcas logp vss npn13G2 Nx=1
XQlogpd topp vcas logp vss npn13G2 Nx=1
XQoutpa casp logp ln vss npn13G2 Nx=1
XQoutpb casp logp ln vss npn13G2 Nx=1
XQoutpc casp logp ln vss npn13G2 Nx=1
XQoutpd casp logp ln vss npn13G2 Nx=1
XMoutsinkp0 ln line outsinkp0deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRoutsinkp0deg outsinkp0deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMoutsinkp1 ln line outsinkp1deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRoutsinkp1deg outsinkp1deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XCwireln ln vss cparasitic c=5f

* half n: sense junction holds groundn
XRinn inn groundn vss rppd w=2u l=6.4u m=1 b=0
XCwiregroundn groundn vss cparasitic c=5f
XQsensena kn vcommon groundn vss npn13G2 Nx=1
XQsensenb kn vcommon groundn vss npn13G2 Nx=1
XQsensenc kn vcommon groundn vss npn13G2 Nx=1
XQsensend kn vcommon groundn vss npn13G2 Nx=1
XMksourcen0 kn pline ksourcen0deg vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XRksourcen0deg vdd ksourcen0deg vss rppd w=0.5u l=47.5u m=1 b=0
XMksourcen1 kn pline ksourcen1deg vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XRksourcen1deg vdd ksourcen1deg vss rppd w=0.5u l=47.5u m=1 b=0
XMgroundsinkn0 groundn line groundsinkn0deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRgroundsinkn0deg groundsinkn0deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMgroundsinkn1 groundn line groundsinkn1deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRgroundsinkn1deg groundsinkn1deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XCkn kn vss cap_cmim w=8u l=8u m=1

* followers from k to the sink base, and to the copy base 16x denser
XQtopn vdd vdd topn vss npn13G2 Nx=4
XQfirstna topn kn follown vss npn13G2 Nx=1
XQfirstnb topn kn follown vss npn13G2 Nx=1
XQfirstnc topn kn follown vss npn13G2 Nx=1
XQfirstnd topn kn follown vss npn13G2 Nx=1
XMfirstsinkn0 follown line firstsinkn0deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRfirstsinkn0deg firstsinkn0deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMfirstsinkn1 follown line firstsinkn1deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRfirstsinkn1deg firstsinkn1deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMcasn vdd vcas casn vss sg13_hv_nmos w=20u l=0.5u ng=1 m=1
XQdrivena casn follown an vss npn13G2 Nx=1
XQdrivenb casn follown an vss npn13G2 Nx=1
XQdrivenc casn follown an vss npn13G2 Nx=1
XQdrivend casn follown an vss npn13G2 Nx=1
XMdrivesinkn0 an line drivesinkn0deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRdrivesinkn0deg drivesinkn0deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMdrivesinkn1 an line drivesinkn1deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRdrivesinkn1deg drivesinkn1deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMdrivesinkn2 an line drivesinkn2deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRdrivesinkn2deg drivesinkn2deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMdrivesinkn3 an line drivesinkn3deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRdrivesinkn3deg drivesinkn3deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XQcopydrivena casn follown acopyn vss npn13G2 Nx=1
XQcopydrivenb casn follown acopyn vss npn13G2 Nx=1
XQcopydrivenc casn follown acopyn vss npn13G2 Nx=1
XQcopydrivend casn follown acopyn vss npn13G2 Nx=1
XQcopydrivene casn follown acopyn vss npn13G2 Nx=1
XQcopydrivenf casn follown acopyn vss npn13G2 Nx=1
XQcopydriveng casn follown acopyn vss npn13G2 Nx=1
XQcopydrivenh casn follown acopyn vss npn13G2 Nx=1
XQcopydriveni casn follown acopyn vss npn13G2 Nx=1
XQcopydrivenj casn follown acopyn vss npn13G2 Nx=1
XQcopydrivenk casn follown acopyn vss npn13G2 Nx=1
XQcopydrivenl casn follown acopyn vss npn13G2 Nx=1
XQcopydrivenm casn follown acopyn vss npn13G2 Nx=1
XQcopydrivenn casn follown acopyn vss npn13G2 Nx=1
XQcopydriveno casn follown acopyn vss npn13G2 Nx=1
XQcopydrivenp casn follown acopyn vss npn13G2 Nx=1
XMcopydrivesinkn0 acopyn line copydrivesinkn0deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRcopydrivesinkn0deg copydrivesinkn0deg vss vss rppd w=0.5u l=47.5u m=1 b=0

* split: sink on an, source from the static loop
XQsinkna groundn an vss vss npn13G2 Nx=1
XQsinknb groundn an vss vss npn13G2 Nx=1
XQsinknc groundn an vss vss npn13G2 Nx=1
XQsinknd groundn an vss vss npn13G2 Nx=1
XQcopyn midn acopyn vss vss npn13G2 Nx=1
* The loop junction's collector current is the copy, so it also makes the output log.
XQloopn logn vcommon midn vss npn13G2 Nx=1
XQreplicana casn midn lown vss npn13G2 Nx=1
XQreplicanb casn midn lown vss npn13G2 Nx=1
XQreplicanc casn midn lown vss npn13G2 Nx=1
XQreplicand casn midn lown vss npn13G2 Nx=1
* One plain sink: lown sits only 0.44 V up at tt, and six line sinks lagged it by 0.19 ns.
XMlowsinkn lown vbn vss vss sg13_hv_nmos w=12u l=2u ng=1 m=1
XQstacklowerna stackn stackn lown vss npn13G2 Nx=1
XQstacklowernb stackn stackn lown vss npn13G2 Nx=1
XQstacklowernc stackn stackn lown vss npn13G2 Nx=1
XQstacklowernd stackn stackn lown vss npn13G2 Nx=1
XQstackupperna bn bn stackn vss npn13G2 Nx=1
XQstackuppernb bn bn stackn vss npn13G2 Nx=1
XQstackuppernc bn bn stackn vss npn13G2 Nx=1
XQstackuppernd bn bn stackn vss npn13G2 Nx=1
XMstacksourcen0 bn pline stacksourcen0deg vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XRstacksourcen0deg vdd stacksourcen0deg vss rppd w=0.5u l=47.5u m=1 b=0
XMstacksourcen1 bn pline stacksourcen1deg vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XRstacksourcen1deg vdd stacksourcen1deg vss rppd w=0.5u l=47.5u m=1 b=0
XMstacksourcen2 bn pline stacksourcen2deg vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XRstacksourcen2deg vdd stacksourcen2deg vss rppd w=0.5u l=47.5u m=1 b=0
XMstacksourcen3 bn pline stacksourcen3deg vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XRstacksourcen3deg vdd stacksourcen3deg vss rppd w=0.5u l=47.5u m=1 b=0
XQsourcena sourcecn bn groundn vss npn13G2 Nx=1
XQsourcenb sourcecn bn groundn vss npn13G2 Nx=1
XQsourcenc sourcecn bn groundn vss npn13G2 Nx=1
XQsourcend sourcecn bn groundn vss npn13G2 Nx=1
XQsourcecasn vdd high sourcecn vss npn13G2 Nx=4

* the copy's collector current gives the inverted log for the other port
XQlogna topn vcas logn vss npn13G2 Nx=1
XQlognb topn vcas logn vss npn13G2 Nx=1
XQlognc topn vcas logn vss npn13G2 Nx=1
XQlognd topn vcas logn vss npn13G2 Nx=1
XQoutna casn logn lp vss npn13G2 Nx=1
XQoutnb casn logn lp vss npn13G2 Nx=1
XQoutnc casn logn lp vss npn13G2 Nx=1
XQoutnd casn logn lp vss npn13G2 Nx=1
XMoutsinkn0 lp line outsinkn0deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRoutsinkn0deg outsinkn0deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XMoutsinkn1 lp line outsinkn1deg vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XRoutsinkn1deg outsinkn1deg vss vss rppd w=0.5u l=47.5u m=1 b=0
XCwirelp lp vss cparasitic c=5f

* input common-mode loop
XRsenseinp inp cmin vss rhigh w=1u l=68u m=1 b=0
XRsensegroundp groundp cmground vss rhigh w=1u l=68u m=1 b=0
XRsenseinn inn cmin vss rhigh w=1u l=68u m=1 b=0
XRsensegroundn groundn cmground vss rhigh w=1u l=68u m=1 b=0
XQcma cmae cmin cmea vss npn13G2 Nx=2
XQcmb cmbe cmground cmeb vss npn13G2 Nx=2
XRcmea cmea cmtail vss rppd w=0.5u l=4.75u m=1 b=0
XRcmeb cmeb cmtail vss rppd w=0.5u l=4.75u m=1 b=0
XMcmtail cmtail vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XMcmcasa cmmirror vcas cmae vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
XMcmcasb vcommon vcas cmbe vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
XMcmdiode cmmirror cmmirror vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XMcmout vcommon cmmirror vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XCcm vcommon vss cap_cmim w=40u l=40u m=1
.ends
