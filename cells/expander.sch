v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {expander: imported from its SPICE draft by tools/spice_to_xschem.py} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=lp sim_pinnumber=1}
C {iopin.sym} 0 40 0 0 {name=p2 lab=ln sim_pinnumber=2}
C {iopin.sym} 0 80 0 0 {name=p3 lab=outp sim_pinnumber=3}
C {iopin.sym} 0 120 0 0 {name=p4 lab=outn sim_pinnumber=4}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vbn sim_pinnumber=5}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vbp sim_pinnumber=6}
C {iopin.sym} 0 240 0 0 {name=p7 lab=vcas sim_pinnumber=7}
C {iopin.sym} 0 280 0 0 {name=p8 lab=vdd sim_pinnumber=8}
C {iopin.sym} 0 320 0 0 {name=p9 lab=vss sim_pinnumber=9}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=Mcas model=sg13_hv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l_XMcas_D lab=collector}
C {lab_pin.sym} 380 0 0 1 {name=l_XMcas_G lab=vcas}
C {lab_pin.sym} 420 30 0 0 {name=l_XMcas_S lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l_XMcas_B lab=vss}
T {cascode for replica follower} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 0 0 0 {name=Mlevelsource model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {lab_pin.sym} 940 30 0 0 {name=l_XMlevelsource_D lab=levelk}
C {lab_pin.sym} 900 0 0 1 {name=l_XMlevelsource_G lab=vbp}
C {lab_pin.sym} 940 -30 0 0 {name=l_XMlevelsource_S lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l_XMlevelsource_B lab=vdd}
T {unit source for level replica} 980 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=Mlevelshift model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 1460 -30 0 0 {name=l_XMlevelshift_D lab=levelk}
C {lab_pin.sym} 1420 0 0 1 {name=l_XMlevelshift_G lab=levelk}
C {lab_pin.sym} 1460 30 0 0 {name=l_XMlevelshift_S lab=levelbase}
C {lab_pin.sym} 1460 0 0 0 {name=l_XMlevelshift_B lab=vss}
T {unit geometry, copies follower VGS} 1500 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1960 0 0 0 {name=Qleveldiodea model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 -30 0 0 {name=l_XQleveldiodea_C lab=levelbase}
C {lab_pin.sym} 1940 0 0 1 {name=l_XQleveldiodea_B lab=levelbase}
C {lab_pin.sym} 1980 30 0 0 {name=l_XQleveldiodea_E lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l_XQleveldiodea_S lab=vss}
T {4 units, matches log pair} 2020 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2480 0 0 0 {name=Qleveldiodeb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l_XQleveldiodeb_C lab=levelbase}
C {lab_pin.sym} 2460 0 0 1 {name=l_XQleveldiodeb_B lab=levelbase}
C {lab_pin.sym} 2500 30 0 0 {name=l_XQleveldiodeb_E lab=vss}
C {lab_pin.sym} 2500 0 0 0 {name=l_XQleveldiodeb_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=Qleveldiodec model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 -30 0 0 {name=l_XQleveldiodec_C lab=levelbase}
C {lab_pin.sym} 2980 0 0 1 {name=l_XQleveldiodec_B lab=levelbase}
C {lab_pin.sym} 3020 30 0 0 {name=l_XQleveldiodec_E lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=l_XQleveldiodec_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 260 0 0 {name=Qleveldioded model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 230 0 0 {name=l_XQleveldioded_C lab=levelbase}
C {lab_pin.sym} 380 260 0 1 {name=l_XQleveldioded_B lab=levelbase}
C {lab_pin.sym} 420 290 0 0 {name=l_XQleveldioded_E lab=vss}
C {lab_pin.sym} 420 260 0 0 {name=l_XQleveldioded_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 260 0 0 {name=Qlevelfollow model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 230 0 0 {name=l_XQlevelfollow_C lab=collector}
C {lab_pin.sym} 900 260 0 1 {name=l_XQlevelfollow_B lab=levelk}
C {lab_pin.sym} 940 290 0 0 {name=l_XQlevelfollow_E lab=reference}
C {lab_pin.sym} 940 260 0 0 {name=l_XQlevelfollow_S lab=vss}
T {1 unit, copies output follower} 980 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 260 0 0 {name=Mlevelsink model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 1460 230 0 0 {name=l_XMlevelsink_D lab=reference}
C {lab_pin.sym} 1420 260 0 1 {name=l_XMlevelsink_G lab=vbn}
C {lab_pin.sym} 1460 290 0 0 {name=l_XMlevelsink_S lab=vss}
C {lab_pin.sym} 1460 260 0 0 {name=l_XMlevelsink_B lab=vss}
T {unit sink, same as follower} 1500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 260 0 0 {name=Mloopp model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {lab_pin.sym} 1980 290 0 0 {name=l_XMloopp_D lab=loopp}
C {lab_pin.sym} 1940 260 0 1 {name=l_XMloopp_G lab=vbp}
C {lab_pin.sym} 1980 230 0 0 {name=l_XMloopp_S lab=vdd}
C {lab_pin.sym} 1980 260 0 0 {name=l_XMloopp_B lab=vdd}
T {unit source forces reference branch} 2020 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2480 260 0 0 {name=Qrefpa model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2500 230 0 0 {name=l_XQrefpa_C lab=loopp}
C {lab_pin.sym} 2460 260 0 1 {name=l_XQrefpa_B lab=reference}
C {lab_pin.sym} 2500 290 0 0 {name=l_XQrefpa_E lab=tailp}
C {lab_pin.sym} 2500 260 0 0 {name=l_XQrefpa_S lab=vss}
T {4 units, reference branch match} 2540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 260 0 0 {name=Qrefpb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 230 0 0 {name=l_XQrefpb_C lab=loopp}
C {lab_pin.sym} 2980 260 0 1 {name=l_XQrefpb_B lab=reference}
C {lab_pin.sym} 3020 290 0 0 {name=l_XQrefpb_E lab=tailp}
C {lab_pin.sym} 3020 260 0 0 {name=l_XQrefpb_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 520 0 0 {name=Qrefpc model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 490 0 0 {name=l_XQrefpc_C lab=loopp}
C {lab_pin.sym} 380 520 0 1 {name=l_XQrefpc_B lab=reference}
C {lab_pin.sym} 420 550 0 0 {name=l_XQrefpc_E lab=tailp}
C {lab_pin.sym} 420 520 0 0 {name=l_XQrefpc_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 520 0 0 {name=Qrefpd model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 490 0 0 {name=l_XQrefpd_C lab=loopp}
C {lab_pin.sym} 900 520 0 1 {name=l_XQrefpd_B lab=reference}
C {lab_pin.sym} 940 550 0 0 {name=l_XQrefpd_E lab=tailp}
C {lab_pin.sym} 940 520 0 0 {name=l_XQrefpd_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 520 0 0 {name=Qexppa model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 490 0 0 {name=l_XQexppa_C lab=drainp}
C {lab_pin.sym} 1420 520 0 1 {name=l_XQexppa_B lab=lp}
C {lab_pin.sym} 1460 550 0 0 {name=l_XQexppa_E lab=tailp}
C {lab_pin.sym} 1460 520 0 0 {name=l_XQexppa_S lab=vss}
T {16 units, gain 4 by area} 1500 500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1960 520 0 0 {name=Qexppb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 490 0 0 {name=l_XQexppb_C lab=drainp}
C {lab_pin.sym} 1940 520 0 1 {name=l_XQexppb_B lab=lp}
C {lab_pin.sym} 1980 550 0 0 {name=l_XQexppb_E lab=tailp}
C {lab_pin.sym} 1980 520 0 0 {name=l_XQexppb_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 2480 520 0 0 {name=Qexppc model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2500 490 0 0 {name=l_XQexppc_C lab=drainp}
C {lab_pin.sym} 2460 520 0 1 {name=l_XQexppc_B lab=lp}
C {lab_pin.sym} 2500 550 0 0 {name=l_XQexppc_E lab=tailp}
C {lab_pin.sym} 2500 520 0 0 {name=l_XQexppc_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 520 0 0 {name=Qexppd model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 490 0 0 {name=l_XQexppd_C lab=drainp}
C {lab_pin.sym} 2980 520 0 1 {name=l_XQexppd_B lab=lp}
C {lab_pin.sym} 3020 550 0 0 {name=l_XQexppd_E lab=tailp}
C {lab_pin.sym} 3020 520 0 0 {name=l_XQexppd_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 780 0 0 {name=Qexppe model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 750 0 0 {name=l_XQexppe_C lab=drainp}
C {lab_pin.sym} 380 780 0 1 {name=l_XQexppe_B lab=lp}
C {lab_pin.sym} 420 810 0 0 {name=l_XQexppe_E lab=tailp}
C {lab_pin.sym} 420 780 0 0 {name=l_XQexppe_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 780 0 0 {name=Qexppf model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 750 0 0 {name=l_XQexppf_C lab=drainp}
C {lab_pin.sym} 900 780 0 1 {name=l_XQexppf_B lab=lp}
C {lab_pin.sym} 940 810 0 0 {name=l_XQexppf_E lab=tailp}
C {lab_pin.sym} 940 780 0 0 {name=l_XQexppf_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 780 0 0 {name=Qexppg model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 750 0 0 {name=l_XQexppg_C lab=drainp}
C {lab_pin.sym} 1420 780 0 1 {name=l_XQexppg_B lab=lp}
C {lab_pin.sym} 1460 810 0 0 {name=l_XQexppg_E lab=tailp}
C {lab_pin.sym} 1460 780 0 0 {name=l_XQexppg_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 780 0 0 {name=Qexpph model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 750 0 0 {name=l_XQexpph_C lab=drainp}
C {lab_pin.sym} 1940 780 0 1 {name=l_XQexpph_B lab=lp}
C {lab_pin.sym} 1980 810 0 0 {name=l_XQexpph_E lab=tailp}
C {lab_pin.sym} 1980 780 0 0 {name=l_XQexpph_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 2480 780 0 0 {name=Qexppi model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2500 750 0 0 {name=l_XQexppi_C lab=drainp}
C {lab_pin.sym} 2460 780 0 1 {name=l_XQexppi_B lab=lp}
C {lab_pin.sym} 2500 810 0 0 {name=l_XQexppi_E lab=tailp}
C {lab_pin.sym} 2500 780 0 0 {name=l_XQexppi_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 780 0 0 {name=Qexppj model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 750 0 0 {name=l_XQexppj_C lab=drainp}
C {lab_pin.sym} 2980 780 0 1 {name=l_XQexppj_B lab=lp}
C {lab_pin.sym} 3020 810 0 0 {name=l_XQexppj_E lab=tailp}
C {lab_pin.sym} 3020 780 0 0 {name=l_XQexppj_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1040 0 0 {name=Qexppk model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1010 0 0 {name=l_XQexppk_C lab=drainp}
C {lab_pin.sym} 380 1040 0 1 {name=l_XQexppk_B lab=lp}
C {lab_pin.sym} 420 1070 0 0 {name=l_XQexppk_E lab=tailp}
C {lab_pin.sym} 420 1040 0 0 {name=l_XQexppk_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 1040 0 0 {name=Qexppl model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 1010 0 0 {name=l_XQexppl_C lab=drainp}
C {lab_pin.sym} 900 1040 0 1 {name=l_XQexppl_B lab=lp}
C {lab_pin.sym} 940 1070 0 0 {name=l_XQexppl_E lab=tailp}
C {lab_pin.sym} 940 1040 0 0 {name=l_XQexppl_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 1040 0 0 {name=Qexppm model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 1010 0 0 {name=l_XQexppm_C lab=drainp}
C {lab_pin.sym} 1420 1040 0 1 {name=l_XQexppm_B lab=lp}
C {lab_pin.sym} 1460 1070 0 0 {name=l_XQexppm_E lab=tailp}
C {lab_pin.sym} 1460 1040 0 0 {name=l_XQexppm_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 1040 0 0 {name=Qexppn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 1010 0 0 {name=l_XQexppn_C lab=drainp}
C {lab_pin.sym} 1940 1040 0 1 {name=l_XQexppn_B lab=lp}
C {lab_pin.sym} 1980 1070 0 0 {name=l_XQexppn_E lab=tailp}
C {lab_pin.sym} 1980 1040 0 0 {name=l_XQexppn_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 2480 1040 0 0 {name=Qexppo model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2500 1010 0 0 {name=l_XQexppo_C lab=drainp}
C {lab_pin.sym} 2460 1040 0 1 {name=l_XQexppo_B lab=lp}
C {lab_pin.sym} 2500 1070 0 0 {name=l_XQexppo_E lab=tailp}
C {lab_pin.sym} 2500 1040 0 0 {name=l_XQexppo_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 1040 0 0 {name=Qexppp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 1010 0 0 {name=l_XQexppp_C lab=drainp}
C {lab_pin.sym} 2980 1040 0 1 {name=l_XQexppp_B lab=lp}
C {lab_pin.sym} 3020 1070 0 0 {name=l_XQexppp_E lab=tailp}
C {lab_pin.sym} 3020 1040 0 0 {name=l_XQexppp_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1300 0 0 {name=Qtailp model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 1270 0 0 {name=l_XQtailp_C lab=tailp}
C {lab_pin.sym} 380 1300 0 1 {name=l_XQtailp_B lab=loopp}
C {lab_pin.sym} 420 1330 0 0 {name=l_XQtailp_E lab=vss}
C {lab_pin.sym} 420 1300 0 0 {name=l_XQtailp_S lab=vss}
T {fast tail sink up to 9 I_o} 460 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 1300 0 0 {name=Mcasp model=sg13_hv_nmos spiceprefix=X w=10u l=0.5u ng=1 m=1}
C {lab_pin.sym} 940 1270 0 0 {name=l_XMcasp_D lab=outn}
C {lab_pin.sym} 900 1300 0 1 {name=l_XMcasp_G lab=vcas}
C {lab_pin.sym} 940 1330 0 0 {name=l_XMcasp_S lab=drainp}
C {lab_pin.sym} 940 1300 0 0 {name=l_XMcasp_B lab=vss}
T {cascode holds VCE below 1.5 V} 980 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 1300 0 0 {name=Routp model=rppd spiceprefix=X w=2u l=15.2u m=1 b=0 body=vss}
C {lab_pin.sym} 1440 1270 0 0 {name=l_XRoutp_P lab=vdd}
C {lab_pin.sym} 1440 1330 0 0 {name=l_XRoutp_M lab=outn}
T {2 kOhm output resistor} 1500 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1960 1300 0 0 {name=Cwloopp model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 1960 1270 0 0 {name=l_XCwloopp_c0 lab=loopp}
C {lab_pin.sym} 1960 1330 0 0 {name=l_XCwloopp_c1 lab=vss}
T {estimated wire load} 2020 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 1300 0 0 {name=Mloopn model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {lab_pin.sym} 2500 1330 0 0 {name=l_XMloopn_D lab=loopn}
C {lab_pin.sym} 2460 1300 0 1 {name=l_XMloopn_G lab=vbp}
C {lab_pin.sym} 2500 1270 0 0 {name=l_XMloopn_S lab=vdd}
C {lab_pin.sym} 2500 1300 0 0 {name=l_XMloopn_B lab=vdd}
T {unit source forces reference branch} 2540 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 1300 0 0 {name=Qrefna model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 1270 0 0 {name=l_XQrefna_C lab=loopn}
C {lab_pin.sym} 2980 1300 0 1 {name=l_XQrefna_B lab=reference}
C {lab_pin.sym} 3020 1330 0 0 {name=l_XQrefna_E lab=tailn}
C {lab_pin.sym} 3020 1300 0 0 {name=l_XQrefna_S lab=vss}
T {4 units, reference branch match} 3060 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1560 0 0 {name=Qrefnb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1530 0 0 {name=l_XQrefnb_C lab=loopn}
C {lab_pin.sym} 380 1560 0 1 {name=l_XQrefnb_B lab=reference}
C {lab_pin.sym} 420 1590 0 0 {name=l_XQrefnb_E lab=tailn}
C {lab_pin.sym} 420 1560 0 0 {name=l_XQrefnb_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 1560 0 0 {name=Qrefnc model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 1530 0 0 {name=l_XQrefnc_C lab=loopn}
C {lab_pin.sym} 900 1560 0 1 {name=l_XQrefnc_B lab=reference}
C {lab_pin.sym} 940 1590 0 0 {name=l_XQrefnc_E lab=tailn}
C {lab_pin.sym} 940 1560 0 0 {name=l_XQrefnc_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 1560 0 0 {name=Qrefnd model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 1530 0 0 {name=l_XQrefnd_C lab=loopn}
C {lab_pin.sym} 1420 1560 0 1 {name=l_XQrefnd_B lab=reference}
C {lab_pin.sym} 1460 1590 0 0 {name=l_XQrefnd_E lab=tailn}
C {lab_pin.sym} 1460 1560 0 0 {name=l_XQrefnd_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 1560 0 0 {name=Qexpna model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 1530 0 0 {name=l_XQexpna_C lab=drainn}
C {lab_pin.sym} 1940 1560 0 1 {name=l_XQexpna_B lab=ln}
C {lab_pin.sym} 1980 1590 0 0 {name=l_XQexpna_E lab=tailn}
C {lab_pin.sym} 1980 1560 0 0 {name=l_XQexpna_S lab=vss}
T {16 units, gain 4 by area} 2020 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2480 1560 0 0 {name=Qexpnb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2500 1530 0 0 {name=l_XQexpnb_C lab=drainn}
C {lab_pin.sym} 2460 1560 0 1 {name=l_XQexpnb_B lab=ln}
C {lab_pin.sym} 2500 1590 0 0 {name=l_XQexpnb_E lab=tailn}
C {lab_pin.sym} 2500 1560 0 0 {name=l_XQexpnb_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 1560 0 0 {name=Qexpnc model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 1530 0 0 {name=l_XQexpnc_C lab=drainn}
C {lab_pin.sym} 2980 1560 0 1 {name=l_XQexpnc_B lab=ln}
C {lab_pin.sym} 3020 1590 0 0 {name=l_XQexpnc_E lab=tailn}
C {lab_pin.sym} 3020 1560 0 0 {name=l_XQexpnc_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1820 0 0 {name=Qexpnd model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1790 0 0 {name=l_XQexpnd_C lab=drainn}
C {lab_pin.sym} 380 1820 0 1 {name=l_XQexpnd_B lab=ln}
C {lab_pin.sym} 420 1850 0 0 {name=l_XQexpnd_E lab=tailn}
C {lab_pin.sym} 420 1820 0 0 {name=l_XQexpnd_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 1820 0 0 {name=Qexpne model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 1790 0 0 {name=l_XQexpne_C lab=drainn}
C {lab_pin.sym} 900 1820 0 1 {name=l_XQexpne_B lab=ln}
C {lab_pin.sym} 940 1850 0 0 {name=l_XQexpne_E lab=tailn}
C {lab_pin.sym} 940 1820 0 0 {name=l_XQexpne_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 1820 0 0 {name=Qexpnf model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 1790 0 0 {name=l_XQexpnf_C lab=drainn}
C {lab_pin.sym} 1420 1820 0 1 {name=l_XQexpnf_B lab=ln}
C {lab_pin.sym} 1460 1850 0 0 {name=l_XQexpnf_E lab=tailn}
C {lab_pin.sym} 1460 1820 0 0 {name=l_XQexpnf_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 1820 0 0 {name=Qexpng model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 1790 0 0 {name=l_XQexpng_C lab=drainn}
C {lab_pin.sym} 1940 1820 0 1 {name=l_XQexpng_B lab=ln}
C {lab_pin.sym} 1980 1850 0 0 {name=l_XQexpng_E lab=tailn}
C {lab_pin.sym} 1980 1820 0 0 {name=l_XQexpng_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 2480 1820 0 0 {name=Qexpnh model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2500 1790 0 0 {name=l_XQexpnh_C lab=drainn}
C {lab_pin.sym} 2460 1820 0 1 {name=l_XQexpnh_B lab=ln}
C {lab_pin.sym} 2500 1850 0 0 {name=l_XQexpnh_E lab=tailn}
C {lab_pin.sym} 2500 1820 0 0 {name=l_XQexpnh_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 1820 0 0 {name=Qexpni model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 1790 0 0 {name=l_XQexpni_C lab=drainn}
C {lab_pin.sym} 2980 1820 0 1 {name=l_XQexpni_B lab=ln}
C {lab_pin.sym} 3020 1850 0 0 {name=l_XQexpni_E lab=tailn}
C {lab_pin.sym} 3020 1820 0 0 {name=l_XQexpni_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 2080 0 0 {name=Qexpnj model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 2050 0 0 {name=l_XQexpnj_C lab=drainn}
C {lab_pin.sym} 380 2080 0 1 {name=l_XQexpnj_B lab=ln}
C {lab_pin.sym} 420 2110 0 0 {name=l_XQexpnj_E lab=tailn}
C {lab_pin.sym} 420 2080 0 0 {name=l_XQexpnj_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 2080 0 0 {name=Qexpnk model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 2050 0 0 {name=l_XQexpnk_C lab=drainn}
C {lab_pin.sym} 900 2080 0 1 {name=l_XQexpnk_B lab=ln}
C {lab_pin.sym} 940 2110 0 0 {name=l_XQexpnk_E lab=tailn}
C {lab_pin.sym} 940 2080 0 0 {name=l_XQexpnk_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 2080 0 0 {name=Qexpnl model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 2050 0 0 {name=l_XQexpnl_C lab=drainn}
C {lab_pin.sym} 1420 2080 0 1 {name=l_XQexpnl_B lab=ln}
C {lab_pin.sym} 1460 2110 0 0 {name=l_XQexpnl_E lab=tailn}
C {lab_pin.sym} 1460 2080 0 0 {name=l_XQexpnl_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 2080 0 0 {name=Qexpnm model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 2050 0 0 {name=l_XQexpnm_C lab=drainn}
C {lab_pin.sym} 1940 2080 0 1 {name=l_XQexpnm_B lab=ln}
C {lab_pin.sym} 1980 2110 0 0 {name=l_XQexpnm_E lab=tailn}
C {lab_pin.sym} 1980 2080 0 0 {name=l_XQexpnm_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 2480 2080 0 0 {name=Qexpnn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2500 2050 0 0 {name=l_XQexpnn_C lab=drainn}
C {lab_pin.sym} 2460 2080 0 1 {name=l_XQexpnn_B lab=ln}
C {lab_pin.sym} 2500 2110 0 0 {name=l_XQexpnn_E lab=tailn}
C {lab_pin.sym} 2500 2080 0 0 {name=l_XQexpnn_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 2080 0 0 {name=Qexpno model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 2050 0 0 {name=l_XQexpno_C lab=drainn}
C {lab_pin.sym} 2980 2080 0 1 {name=l_XQexpno_B lab=ln}
C {lab_pin.sym} 3020 2110 0 0 {name=l_XQexpno_E lab=tailn}
C {lab_pin.sym} 3020 2080 0 0 {name=l_XQexpno_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 2340 0 0 {name=Qexpnp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 2310 0 0 {name=l_XQexpnp_C lab=drainn}
C {lab_pin.sym} 380 2340 0 1 {name=l_XQexpnp_B lab=ln}
C {lab_pin.sym} 420 2370 0 0 {name=l_XQexpnp_E lab=tailn}
C {lab_pin.sym} 420 2340 0 0 {name=l_XQexpnp_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 2340 0 0 {name=Qtailn model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 940 2310 0 0 {name=l_XQtailn_C lab=tailn}
C {lab_pin.sym} 900 2340 0 1 {name=l_XQtailn_B lab=loopn}
C {lab_pin.sym} 940 2370 0 0 {name=l_XQtailn_E lab=vss}
C {lab_pin.sym} 940 2340 0 0 {name=l_XQtailn_S lab=vss}
T {fast tail sink up to 9 I_o} 980 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 2340 0 0 {name=Mcasn model=sg13_hv_nmos spiceprefix=X w=10u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1460 2310 0 0 {name=l_XMcasn_D lab=outp}
C {lab_pin.sym} 1420 2340 0 1 {name=l_XMcasn_G lab=vcas}
C {lab_pin.sym} 1460 2370 0 0 {name=l_XMcasn_S lab=drainn}
C {lab_pin.sym} 1460 2340 0 0 {name=l_XMcasn_B lab=vss}
T {cascode holds VCE below 1.5 V} 1500 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1960 2340 0 0 {name=Routn model=rppd spiceprefix=X w=2u l=15.2u m=1 b=0 body=vss}
C {lab_pin.sym} 1960 2310 0 0 {name=l_XRoutn_P lab=vdd}
C {lab_pin.sym} 1960 2370 0 0 {name=l_XRoutn_M lab=outp}
T {2 kOhm output resistor} 2020 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2480 2340 0 0 {name=Cwloopn model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 2480 2310 0 0 {name=l_XCwloopn_c0 lab=loopn}
C {lab_pin.sym} 2480 2370 0 0 {name=l_XCwloopn_c1 lab=vss}
T {estimated wire load} 2540 2320 0 0 0.2 0.2 {}
