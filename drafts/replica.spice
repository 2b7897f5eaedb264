.subckt replica vbn vbp vcas icomp en osc vdd vss
* unit source, 4 Io total
XMchg1 ramp vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
* unit source, 4 Io total
XMchg2 ramp vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
* unit source, 4 Io total
XMchg3 ramp vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
* unit source, 4 Io total
XMchg4 ramp vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
* 2.94 pF in ten units
XCramp1 ramp vss cap_cmim w=14u l=14u m=1
* 2.94 pF in ten units
XCramp2 ramp vss cap_cmim w=14u l=14u m=1
* 2.94 pF in ten units
XCramp3 ramp vss cap_cmim w=14u l=14u m=1
* 2.94 pF in ten units
XCramp4 ramp vss cap_cmim w=14u l=14u m=1
* 2.94 pF in ten units
XCramp5 ramp vss cap_cmim w=14u l=14u m=1
* 2.94 pF in ten units
XCramp6 ramp vss cap_cmim w=14u l=14u m=1
* 2.94 pF in ten units
XCramp7 ramp vss cap_cmim w=14u l=14u m=1
* 2.94 pF in ten units
XCramp8 ramp vss cap_cmim w=14u l=14u m=1
* 2.94 pF in ten units
XCramp9 ramp vss cap_cmim w=14u l=14u m=1
* 2.94 pF in ten units
XCramp10 ramp vss cap_cmim w=14u l=14u m=1
* reset switch, 0.1 ns discharge
XMrst ramp rst vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=1
* half-size dummy, cancels injection
XMdum ramp rstb ramp vss sg13_lv_nmos w=20u l=0.13u ng=2 m=1
* mirror top, diode side
XMtp1 pg pg vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1
* mirror top, copy side
XMtp2 ng pg vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1
* long pair, VGS offset below 1 mV
XMtn1 pg ng e16 vss sg13_hv_nmos w=10u l=4u ng=1 m=1
* long pair, VGS offset below 1 mV
XMtn2 ng ng e1 vss sg13_hv_nmos w=10u l=4u ng=1 m=1
* single junction side
XQt1 e1 e1 vth vss npn13G2 Nx=1
* sixteen junctions, ln16 VT
XQt2 q16 q16 vth vss npn13G2 Nx=1
* sixteen junctions, ln16 VT
XQt3 q16 q16 vth vss npn13G2 Nx=1
* sixteen junctions, ln16 VT
XQt4 q16 q16 vth vss npn13G2 Nx=1
* sixteen junctions, ln16 VT
XQt5 q16 q16 vth vss npn13G2 Nx=1
* sixteen junctions, ln16 VT
XQt6 q16 q16 vth vss npn13G2 Nx=1
* sixteen junctions, ln16 VT
XQt7 q16 q16 vth vss npn13G2 Nx=1
* sixteen junctions, ln16 VT
XQt8 q16 q16 vth vss npn13G2 Nx=1
* sixteen junctions, ln16 VT
XQt9 q16 q16 vth vss npn13G2 Nx=1
* sixteen junctions, ln16 VT
XQt10 q16 q16 vth vss npn13G2 Nx=1
* sixteen junctions, ln16 VT
XQt11 q16 q16 vth vss npn13G2 Nx=1
* sixteen junctions, ln16 VT
XQt12 q16 q16 vth vss npn13G2 Nx=1
* sixteen junctions, ln16 VT
XQt13 q16 q16 vth vss npn13G2 Nx=1
* sixteen junctions, ln16 VT
XQt14 q16 q16 vth vss npn13G2 Nx=1
* sixteen junctions, ln16 VT
XQt15 q16 q16 vth vss npn13G2 Nx=1
* sixteen junctions, ln16 VT
XQt16 q16 q16 vth vss npn13G2 Nx=1
* sixteen junctions, ln16 VT
XQt17 q16 q16 vth vss npn13G2 Nx=1
* R1, eight units
XRt1 e16 r1n1 vss rppd w=1u l=3.5u m=1 b=0
* R1, eight units
XRt2 r1n1 r1n2 vss rppd w=1u l=3.5u m=1 b=0
* R1, eight units
XRt3 r1n2 r1n3 vss rppd w=1u l=3.5u m=1 b=0
* R1, eight units
XRt4 r1n3 r1n4 vss rppd w=1u l=3.5u m=1 b=0
* R1, eight units
XRt5 r1n4 r1n5 vss rppd w=1u l=3.5u m=1 b=0
* R1, eight units
XRt6 r1n5 r1n6 vss rppd w=1u l=3.5u m=1 b=0
* R1, eight units
XRt7 r1n6 r1n7 vss rppd w=1u l=3.5u m=1 b=0
* R1, eight units
XRt8 r1n7 q16 vss rppd w=1u l=3.5u m=1 b=0
* R2, thirteen units, 9 VT
XRb1 vth r2n1 vss rppd w=1u l=3.5u m=1 b=0
* R2, thirteen units, 9 VT
XRb2 r2n1 r2n2 vss rppd w=1u l=3.5u m=1 b=0
* R2, thirteen units, 9 VT
XRb3 r2n2 r2n3 vss rppd w=1u l=3.5u m=1 b=0
* R2, thirteen units, 9 VT
XRb4 r2n3 r2n4 vss rppd w=1u l=3.5u m=1 b=0
* R2, thirteen units, 9 VT
XRb5 r2n4 r2n5 vss rppd w=1u l=3.5u m=1 b=0
* R2, thirteen units, 9 VT
XRb6 r2n5 r2n6 vss rppd w=1u l=3.5u m=1 b=0
* R2, thirteen units, 9 VT
XRb7 r2n6 r2n7 vss rppd w=1u l=3.5u m=1 b=0
* R2, thirteen units, 9 VT
XRb8 r2n7 r2n8 vss rppd w=1u l=3.5u m=1 b=0
* R2, thirteen units, 9 VT
XRb9 r2n8 r2n9 vss rppd w=1u l=3.5u m=1 b=0
* R2, thirteen units, 9 VT
XRb10 r2n9 r2n10 vss rppd w=1u l=3.5u m=1 b=0
* R2, thirteen units, 9 VT
XRb11 r2n10 r2n11 vss rppd w=1u l=3.5u m=1 b=0
* R2, thirteen units, 9 VT
XRb12 r2n11 r2n12 vss rppd w=1u l=3.5u m=1 b=0
* R2, thirteen units, 9 VT
XRb13 r2n12 vss vss rppd w=1u l=3.5u m=1 b=0
* weak pull-up, about 1 uA
XMkick kick vss vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 m=1
* releases start-up once running
XMsense kick ng sense vss sg13_hv_nmos w=2u l=1u ng=1 m=1
* raises release level by VBE
XQsense sense sense vss vss npn13G2 Nx=1
* start-up injector, pg into ng
XMstart pg kick ng vss sg13_hv_nmos w=1u l=1u ng=1 m=1
* threshold decoupling against kickback
XCvth1 vth vss cap_cmim w=14u l=14u m=1
* threshold decoupling against kickback
XCvth2 vth vss cap_cmim w=14u l=14u m=1
* takes icomp, 40 uA
XMpc icomp icomp vdd vdd sg13_hv_pmos w=8u l=1u ng=1 m=1
* comparator tail, 40 uA
XMtail tsw icomp vdd vdd sg13_hv_pmos w=8u l=1u ng=1 m=1
* tail off when en low
XMten tail enb3 tsw vdd sg13_hv_pmos w=8u l=0.45u ng=1 m=1
* rail feed, 40 uA
XMrf1 rail icomp vdd vdd sg13_hv_pmos w=8u l=1u ng=1 m=1
* rail feed, 40 uA
XMrf2 rail icomp vdd vdd sg13_hv_pmos w=8u l=1u ng=1 m=1
* VBE multiplier, 1.55 VBE
XQrail rail rb vss vss npn13G2 Nx=1
* upper divider, 0.55 of lower
XRra rail rb vss rhigh w=1u l=27.5u m=1 b=0
* lower divider, 10 uA
XRrb rb vss vss rhigh w=1u l=50u m=1 b=0
* rail decoupling, 2.3 pF
XCrail1 rail vss cap_cmim w=14u l=14u m=1
* rail decoupling, 2.3 pF
XCrail2 rail vss cap_cmim w=14u l=14u m=1
* rail decoupling, 2.3 pF
XCrail3 rail vss cap_cmim w=14u l=14u m=1
* rail decoupling, 2.3 pF
XCrail4 rail vss cap_cmim w=14u l=14u m=1
* rail decoupling, 2.3 pF
XCrail5 rail vss cap_cmim w=14u l=14u m=1
* rail decoupling, 2.3 pF
XCrail6 rail vss cap_cmim w=14u l=14u m=1
* rail decoupling, 2.3 pF
XCrail7 rail vss cap_cmim w=14u l=14u m=1
* rail decoupling, 2.3 pF
XCrail8 rail vss cap_cmim w=14u l=14u m=1
* input pair, ramp side
XMc1 d1 ramp tail tail sg13_lv_pmos w=8u l=0.3u ng=2 m=1
* input pair, threshold side
XMc2 cmp vth tail tail sg13_lv_pmos w=8u l=0.3u ng=2 m=1
* long load, balance near 0.55 V
XMc3 d1 d1 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
* long load, balance near 0.55 V
XMc4 cmp d1 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
* low threshold, meets mirror swing
XMi1p fireb cmp rail rail sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* low threshold, meets mirror swing
XMi1n fireb cmp vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
* nand pull-up, drives switch
XMg1p rst fireb rail rail sg13_lv_pmos w=8u l=0.13u ng=2 m=1
* nand pull-up, enable leg
XMg2p rst enl rail rail sg13_lv_pmos w=8u l=0.13u ng=2 m=1
* nand series, drives switch
XMg1n rst fireb gs vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
* nand series, enable leg
XMg2n gs enl vss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
* dummy driver
XMi2p rstb rst rail rail sg13_lv_pmos w=4u l=0.13u ng=1 m=1
* dummy driver
XMi2n rstb rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* toggle clock
XMi3p ck rstb rail rail sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* toggle clock
XMi3n ck rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* en complement, 3.3 V
XMe1p enb3 en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
* en complement, 3.3 V
XMe1n enb3 en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* pull-down, en side
XMe2n enlb en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* pull-down, complement side
XMe3n enl enb3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* cross-coupled rail load
XMe2p enlb enl rail rail sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* cross-coupled rail load
XMe3p enl enlb rail rail sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* minimum transmission gate
XMt1n sf rstb ma vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* minimum transmission gate
XMt1p sf ck ma rail sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* minimum latch inverter
XMl1p mb ma rail rail sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* minimum latch inverter
XMl1n mb ma vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* minimum latch inverter
XMl2p mf mb rail rail sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* minimum latch inverter
XMl2n mf mb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* minimum transmission gate
XMt2n mf ck ma vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* minimum transmission gate
XMt2p mf rstb ma rail sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* minimum transmission gate
XMt3n mb ck sa vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* minimum transmission gate
XMt3p mb rstb sa rail sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* minimum latch inverter
XMl3p sb sa rail rail sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* minimum latch inverter
XMl3n sb sa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* minimum latch inverter
XMl4p sf sb rail rail sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* minimum latch inverter
XMl4n sf sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* minimum transmission gate
XMt4n sf rstb sa vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* minimum transmission gate
XMt4p sf ck sa rail sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* pull-down, 1 V gate drive
XMu1n ob sb vss vss sg13_hv_nmos w=8u l=0.45u ng=2 m=1
* pull-down, 1 V gate drive
XMu2n oa sf vss vss sg13_hv_nmos w=8u l=0.45u ng=2 m=1
* weak cross-coupled load
XMu1p ob oa vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 m=1
* weak cross-coupled load
XMu2p oa ob vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 m=1
* output buffer
XMo1p osc ob vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* output buffer
XMo1n osc ob vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* balance load, other side
XMo2p obal oa vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* balance load, other side
XMo2n obal oa vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* estimated wire load
XCwramp ramp vss cparasitic c=20f
* estimated wire load
XCwvth vth vss cparasitic c=10f
* estimated wire load
XCwcmp cmp vss cparasitic c=5f
* estimated wire load
XCwrst rst vss cparasitic c=20f
* estimated wire load
XCwosc osc vss cparasitic c=10f
* estimated wire load
XCwrail rail vss cparasitic c=30f
.ends
