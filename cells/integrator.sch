v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integrator: imported from its SPICE draft by tools/spice_to_xschem.py} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=ap sim_pinnumber=1}
C {iopin.sym} 0 40 0 0 {name=p2 lab=an sim_pinnumber=2}
C {iopin.sym} 0 80 0 0 {name=p3 lab=bp sim_pinnumber=3}
C {iopin.sym} 0 120 0 0 {name=p4 lab=bn sim_pinnumber=4}
C {iopin.sym} 0 160 0 0 {name=p5 lab=outp sim_pinnumber=5}
C {iopin.sym} 0 200 0 0 {name=p6 lab=outn sim_pinnumber=6}
C {iopin.sym} 0 240 0 0 {name=p7 lab=vbn sim_pinnumber=7}
C {iopin.sym} 0 280 0 0 {name=p8 lab=vbp sim_pinnumber=8}
C {iopin.sym} 0 320 0 0 {name=p9 lab=vcas sim_pinnumber=9}
C {iopin.sym} 0 360 0 0 {name=p10 lab=vdd sim_pinnumber=10}
C {iopin.sym} 0 400 0 0 {name=p11 lab=vss sim_pinnumber=11}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=Mcas model=sg13_hv_nmos spiceprefix=X w=20u l=0.5u ng=2 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l_XMcas_D lab=collector}
C {lab_pin.sym} 380 0 0 1 {name=l_XMcas_G lab=vcas}
C {lab_pin.sym} 420 30 0 0 {name=l_XMcas_S lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l_XMcas_B lab=vss}
T {holds every positive-term collector near 1.5 V, VCE about 0.3 V} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 0 0 0 {name=Mshiftp model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {lab_pin.sym} 940 30 0 0 {name=l_XMshiftp_D lab=shiftp}
C {lab_pin.sym} 900 0 0 1 {name=l_XMshiftp_G lab=vbp}
C {lab_pin.sym} 940 -30 0 0 {name=l_XMshiftp_S lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l_XMshiftp_B lab=vdd}
T {unit I_o source, lifts ap by one VBE} 980 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 0 0 0 {name=Qshiftp1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 -30 0 0 {name=l_XQshiftp1_C lab=shiftp}
C {lab_pin.sym} 1420 0 0 1 {name=l_XQshiftp1_B lab=shiftp}
C {lab_pin.sym} 1460 30 0 0 {name=l_XQshiftp1_E lab=ap}
C {lab_pin.sym} 1460 0 0 0 {name=l_XQshiftp1_S lab=vss}
T {level shift, 4 units to match the positive term} 1500 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1960 0 0 0 {name=Qshiftp2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 -30 0 0 {name=l_XQshiftp2_C lab=shiftp}
C {lab_pin.sym} 1940 0 0 1 {name=l_XQshiftp2_B lab=shiftp}
C {lab_pin.sym} 1980 30 0 0 {name=l_XQshiftp2_E lab=ap}
C {lab_pin.sym} 1980 0 0 0 {name=l_XQshiftp2_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 2480 0 0 0 {name=Qshiftp3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l_XQshiftp3_C lab=shiftp}
C {lab_pin.sym} 2460 0 0 1 {name=l_XQshiftp3_B lab=shiftp}
C {lab_pin.sym} 2500 30 0 0 {name=l_XQshiftp3_E lab=ap}
C {lab_pin.sym} 2500 0 0 0 {name=l_XQshiftp3_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=Qshiftp4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 -30 0 0 {name=l_XQshiftp4_C lab=shiftp}
C {lab_pin.sym} 2980 0 0 1 {name=l_XQshiftp4_B lab=shiftp}
C {lab_pin.sym} 3020 30 0 0 {name=l_XQshiftp4_E lab=ap}
C {lab_pin.sym} 3020 0 0 0 {name=l_XQshiftp4_S lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=Msinkp model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 420 230 0 0 {name=l_XMsinkp_D lab=ap}
C {lab_pin.sym} 380 260 0 1 {name=l_XMsinkp_G lab=vbn}
C {lab_pin.sym} 420 290 0 0 {name=l_XMsinkp_S lab=vss}
C {lab_pin.sym} 420 260 0 0 {name=l_XMsinkp_B lab=vss}
T {unit I_o sink, returns the shift current} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 920 260 0 0 {name=Qposp1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 230 0 0 {name=l_XQposp1_C lab=collector}
C {lab_pin.sym} 900 260 0 1 {name=l_XQposp1_B lab=shiftp}
C {lab_pin.sym} 940 290 0 0 {name=l_XQposp1_E lab=outp}
C {lab_pin.sym} 940 260 0 0 {name=l_XQposp1_S lab=vss}
T {positive term I_o exp((ap-outp)/VT), 4 units} 980 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 260 0 0 {name=Qposp2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 230 0 0 {name=l_XQposp2_C lab=collector}
C {lab_pin.sym} 1420 260 0 1 {name=l_XQposp2_B lab=shiftp}
C {lab_pin.sym} 1460 290 0 0 {name=l_XQposp2_E lab=outp}
C {lab_pin.sym} 1460 260 0 0 {name=l_XQposp2_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 260 0 0 {name=Qposp3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 230 0 0 {name=l_XQposp3_C lab=collector}
C {lab_pin.sym} 1940 260 0 1 {name=l_XQposp3_B lab=shiftp}
C {lab_pin.sym} 1980 290 0 0 {name=l_XQposp3_E lab=outp}
C {lab_pin.sym} 1980 260 0 0 {name=l_XQposp3_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 2480 260 0 0 {name=Qposp4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2500 230 0 0 {name=l_XQposp4_C lab=collector}
C {lab_pin.sym} 2460 260 0 1 {name=l_XQposp4_B lab=shiftp}
C {lab_pin.sym} 2500 290 0 0 {name=l_XQposp4_E lab=outp}
C {lab_pin.sym} 2500 260 0 0 {name=l_XQposp4_S lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 260 0 0 {name=Mloopp model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {lab_pin.sym} 3020 290 0 0 {name=l_XMloopp_D lab=loopp}
C {lab_pin.sym} 2980 260 0 1 {name=l_XMloopp_G lab=vbp}
C {lab_pin.sym} 3020 230 0 0 {name=l_XMloopp_S lab=vdd}
C {lab_pin.sym} 3020 260 0 0 {name=l_XMloopp_B lab=vdd}
T {unit I_o source, forces the reference branch} 3060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 520 0 0 {name=Qrefp1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 490 0 0 {name=l_XQrefp1_C lab=loopp}
C {lab_pin.sym} 380 520 0 1 {name=l_XQrefp1_B lab=outp}
C {lab_pin.sym} 420 550 0 0 {name=l_XQrefp1_E lab=tailp}
C {lab_pin.sym} 420 520 0 0 {name=l_XQrefp1_S lab=vss}
T {reference branch, 4 units} 460 500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 920 520 0 0 {name=Qrefp2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 490 0 0 {name=l_XQrefp2_C lab=loopp}
C {lab_pin.sym} 900 520 0 1 {name=l_XQrefp2_B lab=outp}
C {lab_pin.sym} 940 550 0 0 {name=l_XQrefp2_E lab=tailp}
C {lab_pin.sym} 940 520 0 0 {name=l_XQrefp2_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 520 0 0 {name=Qrefp3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 490 0 0 {name=l_XQrefp3_C lab=loopp}
C {lab_pin.sym} 1420 520 0 1 {name=l_XQrefp3_B lab=outp}
C {lab_pin.sym} 1460 550 0 0 {name=l_XQrefp3_E lab=tailp}
C {lab_pin.sym} 1460 520 0 0 {name=l_XQrefp3_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 520 0 0 {name=Qrefp4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 490 0 0 {name=l_XQrefp4_C lab=loopp}
C {lab_pin.sym} 1940 520 0 1 {name=l_XQrefp4_B lab=outp}
C {lab_pin.sym} 1980 550 0 0 {name=l_XQrefp4_E lab=tailp}
C {lab_pin.sym} 1980 520 0 0 {name=l_XQrefp4_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 2480 520 0 0 {name=Qnegp1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2500 490 0 0 {name=l_XQnegp1_C lab=outp}
C {lab_pin.sym} 2460 520 0 1 {name=l_XQnegp1_B lab=bp}
C {lab_pin.sym} 2500 550 0 0 {name=l_XQnegp1_E lab=tailp}
C {lab_pin.sym} 2500 520 0 0 {name=l_XQnegp1_S lab=vss}
T {negative term I_o exp((bp-outp)/VT), 4 units} 2540 500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 520 0 0 {name=Qnegp2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 490 0 0 {name=l_XQnegp2_C lab=outp}
C {lab_pin.sym} 2980 520 0 1 {name=l_XQnegp2_B lab=bp}
C {lab_pin.sym} 3020 550 0 0 {name=l_XQnegp2_E lab=tailp}
C {lab_pin.sym} 3020 520 0 0 {name=l_XQnegp2_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 780 0 0 {name=Qnegp3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 750 0 0 {name=l_XQnegp3_C lab=outp}
C {lab_pin.sym} 380 780 0 1 {name=l_XQnegp3_B lab=bp}
C {lab_pin.sym} 420 810 0 0 {name=l_XQnegp3_E lab=tailp}
C {lab_pin.sym} 420 780 0 0 {name=l_XQnegp3_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 780 0 0 {name=Qnegp4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 750 0 0 {name=l_XQnegp4_C lab=outp}
C {lab_pin.sym} 900 780 0 1 {name=l_XQnegp4_B lab=bp}
C {lab_pin.sym} 940 810 0 0 {name=l_XQnegp4_E lab=tailp}
C {lab_pin.sym} 940 780 0 0 {name=l_XQnegp4_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 780 0 0 {name=Qtailp model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1460 750 0 0 {name=l_XQtailp_C lab=tailp}
C {lab_pin.sym} 1420 780 0 1 {name=l_XQtailp_B lab=loopp}
C {lab_pin.sym} 1460 810 0 0 {name=l_XQtailp_E lab=vss}
C {lab_pin.sym} 1460 780 0 0 {name=l_XQtailp_S lab=vss}
T {tail follows the loop, up to several I_o} 1500 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1960 780 0 0 {name=Cwoutp model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1960 750 0 0 {name=l_XCwoutp_c0 lab=outp}
C {lab_pin.sym} 1960 810 0 0 {name=l_XCwoutp_c1 lab=vss}
T {wire loads} 2020 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2480 780 0 0 {name=Cwloopp model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 2480 750 0 0 {name=l_XCwloopp_c0 lab=loopp}
C {lab_pin.sym} 2480 810 0 0 {name=l_XCwloopp_c1 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 780 0 0 {name=Mshiftn model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {lab_pin.sym} 3020 810 0 0 {name=l_XMshiftn_D lab=shiftn}
C {lab_pin.sym} 2980 780 0 1 {name=l_XMshiftn_G lab=vbp}
C {lab_pin.sym} 3020 750 0 0 {name=l_XMshiftn_S lab=vdd}
C {lab_pin.sym} 3020 780 0 0 {name=l_XMshiftn_B lab=vdd}
T {unit I_o source, lifts an by one VBE} 3060 760 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1040 0 0 {name=Qshiftn1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1010 0 0 {name=l_XQshiftn1_C lab=shiftn}
C {lab_pin.sym} 380 1040 0 1 {name=l_XQshiftn1_B lab=shiftn}
C {lab_pin.sym} 420 1070 0 0 {name=l_XQshiftn1_E lab=an}
C {lab_pin.sym} 420 1040 0 0 {name=l_XQshiftn1_S lab=vss}
T {level shift, 4 units to match the positive term} 460 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 920 1040 0 0 {name=Qshiftn2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 1010 0 0 {name=l_XQshiftn2_C lab=shiftn}
C {lab_pin.sym} 900 1040 0 1 {name=l_XQshiftn2_B lab=shiftn}
C {lab_pin.sym} 940 1070 0 0 {name=l_XQshiftn2_E lab=an}
C {lab_pin.sym} 940 1040 0 0 {name=l_XQshiftn2_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 1040 0 0 {name=Qshiftn3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 1010 0 0 {name=l_XQshiftn3_C lab=shiftn}
C {lab_pin.sym} 1420 1040 0 1 {name=l_XQshiftn3_B lab=shiftn}
C {lab_pin.sym} 1460 1070 0 0 {name=l_XQshiftn3_E lab=an}
C {lab_pin.sym} 1460 1040 0 0 {name=l_XQshiftn3_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 1040 0 0 {name=Qshiftn4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 1010 0 0 {name=l_XQshiftn4_C lab=shiftn}
C {lab_pin.sym} 1940 1040 0 1 {name=l_XQshiftn4_B lab=shiftn}
C {lab_pin.sym} 1980 1070 0 0 {name=l_XQshiftn4_E lab=an}
C {lab_pin.sym} 1980 1040 0 0 {name=l_XQshiftn4_S lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 1040 0 0 {name=Msinkn model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 2500 1010 0 0 {name=l_XMsinkn_D lab=an}
C {lab_pin.sym} 2460 1040 0 1 {name=l_XMsinkn_G lab=vbn}
C {lab_pin.sym} 2500 1070 0 0 {name=l_XMsinkn_S lab=vss}
C {lab_pin.sym} 2500 1040 0 0 {name=l_XMsinkn_B lab=vss}
T {unit I_o sink, returns the shift current} 2540 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 1040 0 0 {name=Qposn1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 1010 0 0 {name=l_XQposn1_C lab=collector}
C {lab_pin.sym} 2980 1040 0 1 {name=l_XQposn1_B lab=shiftn}
C {lab_pin.sym} 3020 1070 0 0 {name=l_XQposn1_E lab=outn}
C {lab_pin.sym} 3020 1040 0 0 {name=l_XQposn1_S lab=vss}
T {positive term I_o exp((an-outn)/VT), 4 units} 3060 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1300 0 0 {name=Qposn2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1270 0 0 {name=l_XQposn2_C lab=collector}
C {lab_pin.sym} 380 1300 0 1 {name=l_XQposn2_B lab=shiftn}
C {lab_pin.sym} 420 1330 0 0 {name=l_XQposn2_E lab=outn}
C {lab_pin.sym} 420 1300 0 0 {name=l_XQposn2_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 1300 0 0 {name=Qposn3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 1270 0 0 {name=l_XQposn3_C lab=collector}
C {lab_pin.sym} 900 1300 0 1 {name=l_XQposn3_B lab=shiftn}
C {lab_pin.sym} 940 1330 0 0 {name=l_XQposn3_E lab=outn}
C {lab_pin.sym} 940 1300 0 0 {name=l_XQposn3_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 1300 0 0 {name=Qposn4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 1270 0 0 {name=l_XQposn4_C lab=collector}
C {lab_pin.sym} 1420 1300 0 1 {name=l_XQposn4_B lab=shiftn}
C {lab_pin.sym} 1460 1330 0 0 {name=l_XQposn4_E lab=outn}
C {lab_pin.sym} 1460 1300 0 0 {name=l_XQposn4_S lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 1300 0 0 {name=Mloopn model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {lab_pin.sym} 1980 1330 0 0 {name=l_XMloopn_D lab=loopn}
C {lab_pin.sym} 1940 1300 0 1 {name=l_XMloopn_G lab=vbp}
C {lab_pin.sym} 1980 1270 0 0 {name=l_XMloopn_S lab=vdd}
C {lab_pin.sym} 1980 1300 0 0 {name=l_XMloopn_B lab=vdd}
T {unit I_o source, forces the reference branch} 2020 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2480 1300 0 0 {name=Qrefn1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2500 1270 0 0 {name=l_XQrefn1_C lab=loopn}
C {lab_pin.sym} 2460 1300 0 1 {name=l_XQrefn1_B lab=outn}
C {lab_pin.sym} 2500 1330 0 0 {name=l_XQrefn1_E lab=tailn}
C {lab_pin.sym} 2500 1300 0 0 {name=l_XQrefn1_S lab=vss}
T {reference branch, 4 units} 2540 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 1300 0 0 {name=Qrefn2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 1270 0 0 {name=l_XQrefn2_C lab=loopn}
C {lab_pin.sym} 2980 1300 0 1 {name=l_XQrefn2_B lab=outn}
C {lab_pin.sym} 3020 1330 0 0 {name=l_XQrefn2_E lab=tailn}
C {lab_pin.sym} 3020 1300 0 0 {name=l_XQrefn2_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1560 0 0 {name=Qrefn3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1530 0 0 {name=l_XQrefn3_C lab=loopn}
C {lab_pin.sym} 380 1560 0 1 {name=l_XQrefn3_B lab=outn}
C {lab_pin.sym} 420 1590 0 0 {name=l_XQrefn3_E lab=tailn}
C {lab_pin.sym} 420 1560 0 0 {name=l_XQrefn3_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 1560 0 0 {name=Qrefn4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 1530 0 0 {name=l_XQrefn4_C lab=loopn}
C {lab_pin.sym} 900 1560 0 1 {name=l_XQrefn4_B lab=outn}
C {lab_pin.sym} 940 1590 0 0 {name=l_XQrefn4_E lab=tailn}
C {lab_pin.sym} 940 1560 0 0 {name=l_XQrefn4_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 1560 0 0 {name=Qnegn1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 1530 0 0 {name=l_XQnegn1_C lab=outn}
C {lab_pin.sym} 1420 1560 0 1 {name=l_XQnegn1_B lab=bn}
C {lab_pin.sym} 1460 1590 0 0 {name=l_XQnegn1_E lab=tailn}
C {lab_pin.sym} 1460 1560 0 0 {name=l_XQnegn1_S lab=vss}
T {negative term I_o exp((bn-outn)/VT), 4 units} 1500 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1960 1560 0 0 {name=Qnegn2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 1530 0 0 {name=l_XQnegn2_C lab=outn}
C {lab_pin.sym} 1940 1560 0 1 {name=l_XQnegn2_B lab=bn}
C {lab_pin.sym} 1980 1590 0 0 {name=l_XQnegn2_E lab=tailn}
C {lab_pin.sym} 1980 1560 0 0 {name=l_XQnegn2_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 2480 1560 0 0 {name=Qnegn3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2500 1530 0 0 {name=l_XQnegn3_C lab=outn}
C {lab_pin.sym} 2460 1560 0 1 {name=l_XQnegn3_B lab=bn}
C {lab_pin.sym} 2500 1590 0 0 {name=l_XQnegn3_E lab=tailn}
C {lab_pin.sym} 2500 1560 0 0 {name=l_XQnegn3_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 1560 0 0 {name=Qnegn4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 1530 0 0 {name=l_XQnegn4_C lab=outn}
C {lab_pin.sym} 2980 1560 0 1 {name=l_XQnegn4_B lab=bn}
C {lab_pin.sym} 3020 1590 0 0 {name=l_XQnegn4_E lab=tailn}
C {lab_pin.sym} 3020 1560 0 0 {name=l_XQnegn4_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1820 0 0 {name=Qtailn model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 1790 0 0 {name=l_XQtailn_C lab=tailn}
C {lab_pin.sym} 380 1820 0 1 {name=l_XQtailn_B lab=loopn}
C {lab_pin.sym} 420 1850 0 0 {name=l_XQtailn_E lab=vss}
C {lab_pin.sym} 420 1820 0 0 {name=l_XQtailn_S lab=vss}
T {tail follows the loop, up to several I_o} 460 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 1820 0 0 {name=Cwoutn model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 920 1790 0 0 {name=l_XCwoutn_c0 lab=outn}
C {lab_pin.sym} 920 1850 0 0 {name=l_XCwoutn_c1 lab=vss}
T {wire loads} 980 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 1820 0 0 {name=Cwloopn model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 1440 1790 0 0 {name=l_XCwloopn_c0 lab=loopn}
C {lab_pin.sym} 1440 1850 0 0 {name=l_XCwloopn_c1 lab=vss}
