v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {splitter: imported from its SPICE draft by tools/spice_to_xschem.py} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {iopin.sym} 0 40 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {iopin.sym} 0 80 0 0 {name=p3 lab=lp sim_pinnumber=3}
C {iopin.sym} 0 120 0 0 {name=p4 lab=ln sim_pinnumber=4}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vbn sim_pinnumber=5}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vbp sim_pinnumber=6}
C {iopin.sym} 0 240 0 0 {name=p7 lab=vcas sim_pinnumber=7}
C {iopin.sym} 0 280 0 0 {name=p8 lab=vdd sim_pinnumber=8}
C {iopin.sym} 0 320 0 0 {name=p9 lab=vss sim_pinnumber=9}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=Mcas model=sg13_hv_nmos spiceprefix=X w=10u l=0.5u ng=1 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l_XMcas_D lab=collector}
C {lab_pin.sym} 380 0 0 1 {name=l_XMcas_G lab=vcas}
C {lab_pin.sym} 420 30 0 0 {name=l_XMcas_S lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l_XMcas_B lab=vss}
T {cascode for follower collectors} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 0 0 0 {name=Rinp model=rppd spiceprefix=X w=1u l=10u m=1 b=0 body=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l_XRinp_P lab=inp}
C {lab_pin.sym} 920 30 0 0 {name=l_XRinp_M lab=groundp}
T {2.6 kOhm with source, unity gain} 980 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 0 0 0 {name=Qbasepa model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 -30 0 0 {name=l_XQbasepa_C lab=cascodep}
C {lab_pin.sym} 1420 0 0 1 {name=l_XQbasepa_B lab=cml}
C {lab_pin.sym} 1460 30 0 0 {name=l_XQbasepa_E lab=groundp}
C {lab_pin.sym} 1460 0 0 0 {name=l_XQbasepa_S lab=vss}
T {4 units, virtual ground match} 1500 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1960 0 0 0 {name=Qbasepb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 -30 0 0 {name=l_XQbasepb_C lab=cascodep}
C {lab_pin.sym} 1940 0 0 1 {name=l_XQbasepb_B lab=cml}
C {lab_pin.sym} 1980 30 0 0 {name=l_XQbasepb_E lab=groundp}
C {lab_pin.sym} 1980 0 0 0 {name=l_XQbasepb_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 2480 0 0 0 {name=Qbasepc model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l_XQbasepc_C lab=cascodep}
C {lab_pin.sym} 2460 0 0 1 {name=l_XQbasepc_B lab=cml}
C {lab_pin.sym} 2500 30 0 0 {name=l_XQbasepc_E lab=groundp}
C {lab_pin.sym} 2500 0 0 0 {name=l_XQbasepc_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=Qbasepd model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 -30 0 0 {name=l_XQbasepd_C lab=cascodep}
C {lab_pin.sym} 2980 0 0 1 {name=l_XQbasepd_B lab=cml}
C {lab_pin.sym} 3020 30 0 0 {name=l_XQbasepd_E lab=groundp}
C {lab_pin.sym} 3020 0 0 0 {name=l_XQbasepd_S lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 260 0 0 {name=Mcommonp model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {lab_pin.sym} 420 290 0 0 {name=l_XMcommonp_D lab=kp}
C {lab_pin.sym} 380 260 0 1 {name=l_XMcommonp_G lab=cpl}
C {lab_pin.sym} 420 230 0 0 {name=l_XMcommonp_S lab=vdd}
C {lab_pin.sym} 420 260 0 0 {name=l_XMcommonp_B lab=vdd}
T {unit source, common current} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 260 0 0 {name=Ckp model=cap_cmim spiceprefix=X w=8u l=8u m=1}
C {lab_pin.sym} 920 230 0 0 {name=l_XCkp_c0 lab=kp}
C {lab_pin.sym} 920 290 0 0 {name=l_XCkp_c1 lab=kzerop}
T {loop compensation at k, with its zero resistor} 980 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 260 0 0 {name=Mfollowp model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 1460 230 0 0 {name=l_XMfollowp_D lab=vdd}
C {lab_pin.sym} 1420 260 0 1 {name=l_XMfollowp_G lab=kp}
C {lab_pin.sym} 1460 290 0 0 {name=l_XMfollowp_S lab=logp}
C {lab_pin.sym} 1460 260 0 0 {name=l_XMfollowp_B lab=vss}
T {unit geometry, sets log level shift} 1500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 260 0 0 {name=Mshiftp model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 1980 230 0 0 {name=l_XMshiftp_D lab=logp}
C {lab_pin.sym} 1940 260 0 1 {name=l_XMshiftp_G lab=vbn}
C {lab_pin.sym} 1980 290 0 0 {name=l_XMshiftp_S lab=vss}
C {lab_pin.sym} 1980 260 0 0 {name=l_XMshiftp_B lab=vss}
T {unit sink for gate follower} 2020 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2480 260 0 0 {name=Qlogpa model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2500 230 0 0 {name=l_XQlogpa_C lab=groundp}
C {lab_pin.sym} 2460 260 0 1 {name=l_XQlogpa_B lab=logp}
C {lab_pin.sym} 2500 290 0 0 {name=l_XQlogpa_E lab=vss}
C {lab_pin.sym} 2500 260 0 0 {name=l_XQlogpa_S lab=vss}
T {4 units, log pair match} 2540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 260 0 0 {name=Qlogpb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 230 0 0 {name=l_XQlogpb_C lab=groundp}
C {lab_pin.sym} 2980 260 0 1 {name=l_XQlogpb_B lab=logp}
C {lab_pin.sym} 3020 290 0 0 {name=l_XQlogpb_E lab=vss}
C {lab_pin.sym} 3020 260 0 0 {name=l_XQlogpb_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 520 0 0 {name=Qlogpc model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 490 0 0 {name=l_XQlogpc_C lab=groundp}
C {lab_pin.sym} 380 520 0 1 {name=l_XQlogpc_B lab=logp}
C {lab_pin.sym} 420 550 0 0 {name=l_XQlogpc_E lab=vss}
C {lab_pin.sym} 420 520 0 0 {name=l_XQlogpc_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 520 0 0 {name=Qlogpd model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 490 0 0 {name=l_XQlogpd_C lab=groundp}
C {lab_pin.sym} 900 520 0 1 {name=l_XQlogpd_B lab=logp}
C {lab_pin.sym} 940 550 0 0 {name=l_XQlogpd_E lab=vss}
C {lab_pin.sym} 940 520 0 0 {name=l_XQlogpd_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 520 0 0 {name=Qfollowp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 490 0 0 {name=l_XQfollowp_C lab=collector}
C {lab_pin.sym} 1420 520 0 1 {name=l_XQfollowp_B lab=kp}
C {lab_pin.sym} 1460 550 0 0 {name=l_XQfollowp_E lab=lp}
C {lab_pin.sym} 1460 520 0 0 {name=l_XQfollowp_S lab=vss}
T {1 unit, replica copies it} 1500 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 520 0 0 {name=Msinkp model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 1980 490 0 0 {name=l_XMsinkp_D lab=lp}
C {lab_pin.sym} 1940 520 0 1 {name=l_XMsinkp_G lab=vbn}
C {lab_pin.sym} 1980 550 0 0 {name=l_XMsinkp_S lab=vss}
C {lab_pin.sym} 1980 520 0 0 {name=l_XMsinkp_B lab=vss}
T {unit sink for output follower} 2020 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2480 520 0 0 {name=Rmidp model=rppd spiceprefix=X w=0.5u l=95u m=1 b=0 body=vss}
C {lab_pin.sym} 2480 490 0 0 {name=l_XRmidp_P lab=lp}
C {lab_pin.sym} 2480 550 0 0 {name=l_XRmidp_M lab=middle}
T {50 kOhm averages log pair} 2540 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3000 520 0 0 {name=Rsenseinp model=rhigh spiceprefix=X w=1u l=68u m=1 b=0 body=vss}
C {lab_pin.sym} 3000 490 0 0 {name=l_XRsenseinp_P lab=inp}
C {lab_pin.sym} 3000 550 0 0 {name=l_XRsenseinp_M lab=cmin}
T {100 kOhm senses input level} 3060 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 780 0 0 {name=Rsensevgp model=rhigh spiceprefix=X w=1u l=68u m=1 b=0 body=vss}
C {lab_pin.sym} 400 750 0 0 {name=l_XRsensevgp_P lab=groundp}
C {lab_pin.sym} 400 810 0 0 {name=l_XRsensevgp_M lab=cmvg}
T {100 kOhm senses virtual ground} 460 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 780 0 0 {name=Cwgroundp model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 920 750 0 0 {name=l_XCwgroundp_c0 lab=groundp}
C {lab_pin.sym} 920 810 0 0 {name=l_XCwgroundp_c1 lab=vss}
T {estimated wire load} 980 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 780 0 0 {name=Rinn model=rppd spiceprefix=X w=1u l=10u m=1 b=0 body=vss}
C {lab_pin.sym} 1440 750 0 0 {name=l_XRinn_P lab=inn}
C {lab_pin.sym} 1440 810 0 0 {name=l_XRinn_M lab=groundn}
T {2.6 kOhm with source, unity gain} 1500 760 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1960 780 0 0 {name=Qbasena model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 750 0 0 {name=l_XQbasena_C lab=cascoden}
C {lab_pin.sym} 1940 780 0 1 {name=l_XQbasena_B lab=cml}
C {lab_pin.sym} 1980 810 0 0 {name=l_XQbasena_E lab=groundn}
C {lab_pin.sym} 1980 780 0 0 {name=l_XQbasena_S lab=vss}
T {4 units, virtual ground match} 2020 760 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2480 780 0 0 {name=Qbasenb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2500 750 0 0 {name=l_XQbasenb_C lab=cascoden}
C {lab_pin.sym} 2460 780 0 1 {name=l_XQbasenb_B lab=cml}
C {lab_pin.sym} 2500 810 0 0 {name=l_XQbasenb_E lab=groundn}
C {lab_pin.sym} 2500 780 0 0 {name=l_XQbasenb_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 780 0 0 {name=Qbasenc model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 750 0 0 {name=l_XQbasenc_C lab=cascoden}
C {lab_pin.sym} 2980 780 0 1 {name=l_XQbasenc_B lab=cml}
C {lab_pin.sym} 3020 810 0 0 {name=l_XQbasenc_E lab=groundn}
C {lab_pin.sym} 3020 780 0 0 {name=l_XQbasenc_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1040 0 0 {name=Qbasend model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1010 0 0 {name=l_XQbasend_C lab=cascoden}
C {lab_pin.sym} 380 1040 0 1 {name=l_XQbasend_B lab=cml}
C {lab_pin.sym} 420 1070 0 0 {name=l_XQbasend_E lab=groundn}
C {lab_pin.sym} 420 1040 0 0 {name=l_XQbasend_S lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1040 0 0 {name=Mcommonn model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {lab_pin.sym} 940 1070 0 0 {name=l_XMcommonn_D lab=kn}
C {lab_pin.sym} 900 1040 0 1 {name=l_XMcommonn_G lab=cpl}
C {lab_pin.sym} 940 1010 0 0 {name=l_XMcommonn_S lab=vdd}
C {lab_pin.sym} 940 1040 0 0 {name=l_XMcommonn_B lab=vdd}
T {unit source, common current} 980 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1040 0 0 {name=Ckn model=cap_cmim spiceprefix=X w=8u l=8u m=1}
C {lab_pin.sym} 1440 1010 0 0 {name=l_XCkn_c0 lab=kn}
C {lab_pin.sym} 1440 1070 0 0 {name=l_XCkn_c1 lab=kzeron}
T {loop compensation at k, with its zero resistor} 1500 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 1040 0 0 {name=Mfollown model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 1980 1010 0 0 {name=l_XMfollown_D lab=vdd}
C {lab_pin.sym} 1940 1040 0 1 {name=l_XMfollown_G lab=kn}
C {lab_pin.sym} 1980 1070 0 0 {name=l_XMfollown_S lab=logn}
C {lab_pin.sym} 1980 1040 0 0 {name=l_XMfollown_B lab=vss}
T {unit geometry, sets log level shift} 2020 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 1040 0 0 {name=Mshiftn model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 2500 1010 0 0 {name=l_XMshiftn_D lab=logn}
C {lab_pin.sym} 2460 1040 0 1 {name=l_XMshiftn_G lab=vbn}
C {lab_pin.sym} 2500 1070 0 0 {name=l_XMshiftn_S lab=vss}
C {lab_pin.sym} 2500 1040 0 0 {name=l_XMshiftn_B lab=vss}
T {unit sink for gate follower} 2540 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 1040 0 0 {name=Qlogna model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 1010 0 0 {name=l_XQlogna_C lab=groundn}
C {lab_pin.sym} 2980 1040 0 1 {name=l_XQlogna_B lab=logn}
C {lab_pin.sym} 3020 1070 0 0 {name=l_XQlogna_E lab=vss}
C {lab_pin.sym} 3020 1040 0 0 {name=l_XQlogna_S lab=vss}
T {4 units, log pair match} 3060 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1300 0 0 {name=Qlognb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1270 0 0 {name=l_XQlognb_C lab=groundn}
C {lab_pin.sym} 380 1300 0 1 {name=l_XQlognb_B lab=logn}
C {lab_pin.sym} 420 1330 0 0 {name=l_XQlognb_E lab=vss}
C {lab_pin.sym} 420 1300 0 0 {name=l_XQlognb_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 1300 0 0 {name=Qlognc model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 1270 0 0 {name=l_XQlognc_C lab=groundn}
C {lab_pin.sym} 900 1300 0 1 {name=l_XQlognc_B lab=logn}
C {lab_pin.sym} 940 1330 0 0 {name=l_XQlognc_E lab=vss}
C {lab_pin.sym} 940 1300 0 0 {name=l_XQlognc_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 1300 0 0 {name=Qlognd model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 1270 0 0 {name=l_XQlognd_C lab=groundn}
C {lab_pin.sym} 1420 1300 0 1 {name=l_XQlognd_B lab=logn}
C {lab_pin.sym} 1460 1330 0 0 {name=l_XQlognd_E lab=vss}
C {lab_pin.sym} 1460 1300 0 0 {name=l_XQlognd_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 1300 0 0 {name=Qfollown model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 1270 0 0 {name=l_XQfollown_C lab=collector}
C {lab_pin.sym} 1940 1300 0 1 {name=l_XQfollown_B lab=kn}
C {lab_pin.sym} 1980 1330 0 0 {name=l_XQfollown_E lab=ln}
C {lab_pin.sym} 1980 1300 0 0 {name=l_XQfollown_S lab=vss}
T {1 unit, replica copies it} 2020 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 1300 0 0 {name=Msinkn model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 2500 1270 0 0 {name=l_XMsinkn_D lab=ln}
C {lab_pin.sym} 2460 1300 0 1 {name=l_XMsinkn_G lab=vbn}
C {lab_pin.sym} 2500 1330 0 0 {name=l_XMsinkn_S lab=vss}
C {lab_pin.sym} 2500 1300 0 0 {name=l_XMsinkn_B lab=vss}
T {unit sink for output follower} 2540 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 1300 0 0 {name=Rmidn model=rppd spiceprefix=X w=0.5u l=95u m=1 b=0 body=vss}
C {lab_pin.sym} 3000 1270 0 0 {name=l_XRmidn_P lab=ln}
C {lab_pin.sym} 3000 1330 0 0 {name=l_XRmidn_M lab=middle}
T {50 kOhm averages log pair} 3060 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 1560 0 0 {name=Rsenseinn model=rhigh spiceprefix=X w=1u l=68u m=1 b=0 body=vss}
C {lab_pin.sym} 400 1530 0 0 {name=l_XRsenseinn_P lab=inn}
C {lab_pin.sym} 400 1590 0 0 {name=l_XRsenseinn_M lab=cmin}
T {100 kOhm senses input level} 460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 920 1560 0 0 {name=Rsensevgn model=rhigh spiceprefix=X w=1u l=68u m=1 b=0 body=vss}
C {lab_pin.sym} 920 1530 0 0 {name=l_XRsensevgn_P lab=groundn}
C {lab_pin.sym} 920 1590 0 0 {name=l_XRsensevgn_M lab=cmvg}
T {100 kOhm senses virtual ground} 980 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 1560 0 0 {name=Cwgroundn model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1440 1530 0 0 {name=l_XCwgroundn_c0 lab=groundn}
C {lab_pin.sym} 1440 1590 0 0 {name=l_XCwgroundn_c1 lab=vss}
T {estimated wire load} 1500 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 1560 0 0 {name=Mlevelsource model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {lab_pin.sym} 1980 1590 0 0 {name=l_XMlevelsource_D lab=levelk}
C {lab_pin.sym} 1940 1560 0 1 {name=l_XMlevelsource_G lab=vbp}
C {lab_pin.sym} 1980 1530 0 0 {name=l_XMlevelsource_S lab=vdd}
C {lab_pin.sym} 1980 1560 0 0 {name=l_XMlevelsource_B lab=vdd}
T {unit source for level replica} 2020 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 1560 0 0 {name=Mlevelshift model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 2500 1530 0 0 {name=l_XMlevelshift_D lab=levelk}
C {lab_pin.sym} 2460 1560 0 1 {name=l_XMlevelshift_G lab=levelk}
C {lab_pin.sym} 2500 1590 0 0 {name=l_XMlevelshift_S lab=levelbase}
C {lab_pin.sym} 2500 1560 0 0 {name=l_XMlevelshift_B lab=vss}
T {unit geometry, copies follower VGS} 2540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 1560 0 0 {name=Qleveldiodea model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 1530 0 0 {name=l_XQleveldiodea_C lab=levelbase}
C {lab_pin.sym} 2980 1560 0 1 {name=l_XQleveldiodea_B lab=levelbase}
C {lab_pin.sym} 3020 1590 0 0 {name=l_XQleveldiodea_E lab=vss}
C {lab_pin.sym} 3020 1560 0 0 {name=l_XQleveldiodea_S lab=vss}
T {4 units, matches log pair} 3060 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1820 0 0 {name=Qleveldiodeb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1790 0 0 {name=l_XQleveldiodeb_C lab=levelbase}
C {lab_pin.sym} 380 1820 0 1 {name=l_XQleveldiodeb_B lab=levelbase}
C {lab_pin.sym} 420 1850 0 0 {name=l_XQleveldiodeb_E lab=vss}
C {lab_pin.sym} 420 1820 0 0 {name=l_XQleveldiodeb_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 1820 0 0 {name=Qleveldiodec model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 1790 0 0 {name=l_XQleveldiodec_C lab=levelbase}
C {lab_pin.sym} 900 1820 0 1 {name=l_XQleveldiodec_B lab=levelbase}
C {lab_pin.sym} 940 1850 0 0 {name=l_XQleveldiodec_E lab=vss}
C {lab_pin.sym} 940 1820 0 0 {name=l_XQleveldiodec_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 1820 0 0 {name=Qleveldioded model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 1790 0 0 {name=l_XQleveldioded_C lab=levelbase}
C {lab_pin.sym} 1420 1820 0 1 {name=l_XQleveldioded_B lab=levelbase}
C {lab_pin.sym} 1460 1850 0 0 {name=l_XQleveldioded_E lab=vss}
C {lab_pin.sym} 1460 1820 0 0 {name=l_XQleveldioded_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 1820 0 0 {name=Qlevelfollow model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 1790 0 0 {name=l_XQlevelfollow_C lab=collector}
C {lab_pin.sym} 1940 1820 0 1 {name=l_XQlevelfollow_B lab=levelk}
C {lab_pin.sym} 1980 1850 0 0 {name=l_XQlevelfollow_E lab=reference}
C {lab_pin.sym} 1980 1820 0 0 {name=l_XQlevelfollow_S lab=vss}
T {1 unit, copies output follower} 2020 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 1820 0 0 {name=Mlevelsink model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 2500 1790 0 0 {name=l_XMlevelsink_D lab=reference}
C {lab_pin.sym} 2460 1820 0 1 {name=l_XMlevelsink_G lab=vbn}
C {lab_pin.sym} 2500 1850 0 0 {name=l_XMlevelsink_S lab=vss}
C {lab_pin.sym} 2500 1820 0 0 {name=l_XMlevelsink_B lab=vss}
T {unit sink, same as follower} 2540 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 1820 0 0 {name=Qcpa model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 1790 0 0 {name=l_XQcpa_C lab=cpa}
C {lab_pin.sym} 2980 1820 0 1 {name=l_XQcpa_B lab=middle}
C {lab_pin.sym} 3020 1850 0 0 {name=l_XQcpa_E lab=cptail}
C {lab_pin.sym} 3020 1820 0 0 {name=l_XQcpa_S lab=vss}
T {error pair, offset only shifts bias} 3060 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 2080 0 0 {name=Qcpb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 2050 0 0 {name=l_XQcpb_C lab=cpb}
C {lab_pin.sym} 380 2080 0 1 {name=l_XQcpb_B lab=reference}
C {lab_pin.sym} 420 2110 0 0 {name=l_XQcpb_E lab=cptail}
C {lab_pin.sym} 420 2080 0 0 {name=l_XQcpb_S lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 2080 0 0 {name=Mcptail model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 940 2050 0 0 {name=l_XMcptail_D lab=cptail}
C {lab_pin.sym} 900 2080 0 1 {name=l_XMcptail_G lab=vbn}
C {lab_pin.sym} 940 2110 0 0 {name=l_XMcptail_S lab=vss}
C {lab_pin.sym} 940 2080 0 0 {name=l_XMcptail_B lab=vss}
T {unit tail for product amplifier} 980 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 2080 0 0 {name=Mcpcasa model=sg13_hv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1460 2050 0 0 {name=l_XMcpcasa_D lab=cpmirror}
C {lab_pin.sym} 1420 2080 0 1 {name=l_XMcpcasa_G lab=vcas}
C {lab_pin.sym} 1460 2110 0 0 {name=l_XMcpcasa_S lab=cpa}
C {lab_pin.sym} 1460 2080 0 0 {name=l_XMcpcasa_B lab=vss}
T {cascode holds VCE below 1.5 V} 1500 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 2080 0 0 {name=Mcpcasb model=sg13_hv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1980 2050 0 0 {name=l_XMcpcasb_D lab=cpl}
C {lab_pin.sym} 1940 2080 0 1 {name=l_XMcpcasb_G lab=vcas}
C {lab_pin.sym} 1980 2110 0 0 {name=l_XMcpcasb_S lab=cpb}
C {lab_pin.sym} 1980 2080 0 0 {name=l_XMcpcasb_B lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 2080 0 0 {name=Mcpdiode model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {lab_pin.sym} 2500 2110 0 0 {name=l_XMcpdiode_D lab=cpmirror}
C {lab_pin.sym} 2460 2080 0 1 {name=l_XMcpdiode_G lab=cpmirror}
C {lab_pin.sym} 2500 2050 0 0 {name=l_XMcpdiode_S lab=vdd}
C {lab_pin.sym} 2500 2080 0 0 {name=l_XMcpdiode_B lab=vdd}
T {mirror load, unit geometry} 2540 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 2080 0 0 {name=Mcpout model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {lab_pin.sym} 3020 2110 0 0 {name=l_XMcpout_D lab=cpl}
C {lab_pin.sym} 2980 2080 0 1 {name=l_XMcpout_G lab=cpmirror}
C {lab_pin.sym} 3020 2050 0 0 {name=l_XMcpout_S lab=vdd}
C {lab_pin.sym} 3020 2080 0 0 {name=l_XMcpout_B lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 400 2340 0 0 {name=Ccpl model=cap_cmim spiceprefix=X w=8u l=8u m=1}
C {lab_pin.sym} 400 2310 0 0 {name=l_XCcpl_c0 lab=cpl}
C {lab_pin.sym} 400 2370 0 0 {name=l_XCcpl_c1 lab=vdd}
T {product loop dominant pole} 460 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 920 2340 0 0 {name=Qcma model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 2310 0 0 {name=l_XQcma_C lab=cma}
C {lab_pin.sym} 900 2340 0 1 {name=l_XQcma_B lab=cmin}
C {lab_pin.sym} 940 2370 0 0 {name=l_XQcma_E lab=cmea}
C {lab_pin.sym} 940 2340 0 0 {name=l_XQcma_S lab=vss}
T {error pair, offset 2 mV fine} 980 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 2340 0 0 {name=Qcmb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 2310 0 0 {name=l_XQcmb_C lab=cmb}
C {lab_pin.sym} 1420 2340 0 1 {name=l_XQcmb_B lab=cmvg}
C {lab_pin.sym} 1460 2370 0 0 {name=l_XQcmb_E lab=cmeb}
C {lab_pin.sym} 1460 2340 0 0 {name=l_XQcmb_S lab=vss}
C {sg13g2_pr/rppd.sym} 1960 2340 0 0 {name=Rcmea model=rppd spiceprefix=X w=1u l=38u m=1 b=0 body=vss}
C {lab_pin.sym} 1960 2310 0 0 {name=l_XRcmea_P lab=cmea}
C {lab_pin.sym} 1960 2370 0 0 {name=l_XRcmea_M lab=cmtail}
T {10 kOhm degeneration slows loop} 2020 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2480 2340 0 0 {name=Rcmeb model=rppd spiceprefix=X w=1u l=38u m=1 b=0 body=vss}
C {lab_pin.sym} 2480 2310 0 0 {name=l_XRcmeb_P lab=cmeb}
C {lab_pin.sym} 2480 2370 0 0 {name=l_XRcmeb_M lab=cmtail}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 2340 0 0 {name=Mcmtail model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 3020 2310 0 0 {name=l_XMcmtail_D lab=cmtail}
C {lab_pin.sym} 2980 2340 0 1 {name=l_XMcmtail_G lab=vbn}
C {lab_pin.sym} 3020 2370 0 0 {name=l_XMcmtail_S lab=vss}
C {lab_pin.sym} 3020 2340 0 0 {name=l_XMcmtail_B lab=vss}
T {unit tail for level amplifier} 3060 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2600 0 0 {name=Mcmcasa model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 420 2570 0 0 {name=l_XMcmcasa_D lab=cmmirror}
C {lab_pin.sym} 380 2600 0 1 {name=l_XMcmcasa_G lab=vcas}
C {lab_pin.sym} 420 2630 0 0 {name=l_XMcmcasa_S lab=cma}
C {lab_pin.sym} 420 2600 0 0 {name=l_XMcmcasa_B lab=vss}
T {long cascode leaves drain room} 460 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 2600 0 0 {name=Mcmcasb model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 940 2570 0 0 {name=l_XMcmcasb_D lab=cml}
C {lab_pin.sym} 900 2600 0 1 {name=l_XMcmcasb_G lab=vcas}
C {lab_pin.sym} 940 2630 0 0 {name=l_XMcmcasb_S lab=cmb}
C {lab_pin.sym} 940 2600 0 0 {name=l_XMcmcasb_B lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 2600 0 0 {name=Mcmdiode model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {lab_pin.sym} 1460 2630 0 0 {name=l_XMcmdiode_D lab=cmmirror}
C {lab_pin.sym} 1420 2600 0 1 {name=l_XMcmdiode_G lab=cmmirror}
C {lab_pin.sym} 1460 2570 0 0 {name=l_XMcmdiode_S lab=vdd}
C {lab_pin.sym} 1460 2600 0 0 {name=l_XMcmdiode_B lab=vdd}
T {mirror load, unit geometry} 1500 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 2600 0 0 {name=Mcmout model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {lab_pin.sym} 1980 2630 0 0 {name=l_XMcmout_D lab=cml}
C {lab_pin.sym} 1940 2600 0 1 {name=l_XMcmout_G lab=cmmirror}
C {lab_pin.sym} 1980 2570 0 0 {name=l_XMcmout_S lab=vdd}
C {lab_pin.sym} 1980 2600 0 0 {name=l_XMcmout_B lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2480 2600 0 0 {name=Ccml model=cap_cmim spiceprefix=X w=14u l=14u m=1}
C {lab_pin.sym} 2480 2570 0 0 {name=l_XCcml_c0 lab=cml}
C {lab_pin.sym} 2480 2630 0 0 {name=l_XCcml_c1 lab=vss}
T {level loop dominant pole} 2540 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 2600 0 0 {name=Mcascodep model=sg13_hv_nmos spiceprefix=X w=20u l=0.5u ng=1 m=1}
C {lab_pin.sym} 3020 2570 0 0 {name=l_XMcascodep_D lab=kp}
C {lab_pin.sym} 2980 2600 0 1 {name=l_XMcascodep_G lab=cascodegatep}
C {lab_pin.sym} 3020 2630 0 0 {name=l_XMcascodep_S lab=cascodep}
C {lab_pin.sym} 3020 2600 0 0 {name=l_XMcascodep_B lab=vss}
T {wide, weak inversion leaves the drain room} 3060 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 2860 0 0 {name=Cwcascodep model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 400 2830 0 0 {name=l_XCwcascodep_c0 lab=cascodep}
C {lab_pin.sym} 400 2890 0 0 {name=l_XCwcascodep_c1 lab=vss}
T {estimated wire load} 460 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 2860 0 0 {name=Mclampp model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 940 2830 0 0 {name=l_XMclampp_D lab=cascodep}
C {lab_pin.sym} 900 2860 0 1 {name=l_XMclampp_G lab=cascodep}
C {lab_pin.sym} 940 2890 0 0 {name=l_XMclampp_S lab=groundp}
C {lab_pin.sym} 940 2860 0 0 {name=l_XMclampp_B lab=vss}
T {off in operation, drains the collector if the emitter falls} 980 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 2860 0 0 {name=Rzerop model=rppd spiceprefix=X w=1u l=7.7u m=1 b=0 body=vss}
C {lab_pin.sym} 1440 2830 0 0 {name=l_XRzerop_P lab=kzerop}
C {lab_pin.sym} 1440 2890 0 0 {name=l_XRzerop_M lab=vss}
T {2 kOhm zero holds 55 deg against the cascode pole} 1500 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 2860 0 0 {name=Mgatefollowp model=sg13_hv_pmos spiceprefix=X w=16u l=1u ng=1 m=1}
C {lab_pin.sym} 1980 2890 0 0 {name=l_XMgatefollowp_D lab=vss}
C {lab_pin.sym} 1940 2860 0 1 {name=l_XMgatefollowp_G lab=groundp}
C {lab_pin.sym} 1980 2830 0 0 {name=l_XMgatefollowp_S lab=cascodeshiftp}
C {lab_pin.sym} 1980 2860 0 0 {name=l_XMgatefollowp_B lab=cascodeshiftp}
T {gate two VSG above the emitter, VCE 0.33 to 0.61 V} 2020 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 2860 0 0 {name=Mgatediodep model=sg13_hv_pmos spiceprefix=X w=16u l=1u ng=1 m=1}
C {lab_pin.sym} 2500 2890 0 0 {name=l_XMgatediodep_D lab=cascodeshiftp}
C {lab_pin.sym} 2460 2860 0 1 {name=l_XMgatediodep_G lab=cascodeshiftp}
C {lab_pin.sym} 2500 2830 0 0 {name=l_XMgatediodep_S lab=cascodegatep}
C {lab_pin.sym} 2500 2860 0 0 {name=l_XMgatediodep_B lab=cascodegatep}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 2860 0 0 {name=Mgatesourcep model=sg13_hv_pmos spiceprefix=X w=8u l=1u ng=1 m=1}
C {lab_pin.sym} 3020 2890 0 0 {name=l_XMgatesourcep_D lab=cascodegatep}
C {lab_pin.sym} 2980 2860 0 1 {name=l_XMgatesourcep_G lab=cascodebias}
C {lab_pin.sym} 3020 2830 0 0 {name=l_XMgatesourcep_S lab=vdd}
C {lab_pin.sym} 3020 2860 0 0 {name=l_XMgatesourcep_B lab=vdd}
T {short and wide, low drop at 3.0 V} 3060 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3120 0 0 {name=Mcascoden model=sg13_hv_nmos spiceprefix=X w=20u l=0.5u ng=1 m=1}
C {lab_pin.sym} 420 3090 0 0 {name=l_XMcascoden_D lab=kn}
C {lab_pin.sym} 380 3120 0 1 {name=l_XMcascoden_G lab=cascodegaten}
C {lab_pin.sym} 420 3150 0 0 {name=l_XMcascoden_S lab=cascoden}
C {lab_pin.sym} 420 3120 0 0 {name=l_XMcascoden_B lab=vss}
T {wide, weak inversion leaves the drain room} 460 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 3120 0 0 {name=Cwcascoden model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 920 3090 0 0 {name=l_XCwcascoden_c0 lab=cascoden}
C {lab_pin.sym} 920 3150 0 0 {name=l_XCwcascoden_c1 lab=vss}
T {estimated wire load} 980 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 3120 0 0 {name=Mclampn model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 1460 3090 0 0 {name=l_XMclampn_D lab=cascoden}
C {lab_pin.sym} 1420 3120 0 1 {name=l_XMclampn_G lab=cascoden}
C {lab_pin.sym} 1460 3150 0 0 {name=l_XMclampn_S lab=groundn}
C {lab_pin.sym} 1460 3120 0 0 {name=l_XMclampn_B lab=vss}
T {off in operation, drains the collector if the emitter falls} 1500 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1960 3120 0 0 {name=Rzeron model=rppd spiceprefix=X w=1u l=7.7u m=1 b=0 body=vss}
C {lab_pin.sym} 1960 3090 0 0 {name=l_XRzeron_P lab=kzeron}
C {lab_pin.sym} 1960 3150 0 0 {name=l_XRzeron_M lab=vss}
T {2 kOhm zero holds 55 deg against the cascode pole} 2020 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 3120 0 0 {name=Mgatefollown model=sg13_hv_pmos spiceprefix=X w=16u l=1u ng=1 m=1}
C {lab_pin.sym} 2500 3150 0 0 {name=l_XMgatefollown_D lab=vss}
C {lab_pin.sym} 2460 3120 0 1 {name=l_XMgatefollown_G lab=groundn}
C {lab_pin.sym} 2500 3090 0 0 {name=l_XMgatefollown_S lab=cascodeshiftn}
C {lab_pin.sym} 2500 3120 0 0 {name=l_XMgatefollown_B lab=cascodeshiftn}
T {gate two VSG above the emitter, VCE 0.33 to 0.61 V} 2540 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 3120 0 0 {name=Mgatedioden model=sg13_hv_pmos spiceprefix=X w=16u l=1u ng=1 m=1}
C {lab_pin.sym} 3020 3150 0 0 {name=l_XMgatedioden_D lab=cascodeshiftn}
C {lab_pin.sym} 2980 3120 0 1 {name=l_XMgatedioden_G lab=cascodeshiftn}
C {lab_pin.sym} 3020 3090 0 0 {name=l_XMgatedioden_S lab=cascodegaten}
C {lab_pin.sym} 3020 3120 0 0 {name=l_XMgatedioden_B lab=cascodegaten}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3380 0 0 {name=Mgatesourcen model=sg13_hv_pmos spiceprefix=X w=8u l=1u ng=1 m=1}
C {lab_pin.sym} 420 3410 0 0 {name=l_XMgatesourcen_D lab=cascodegaten}
C {lab_pin.sym} 380 3380 0 1 {name=l_XMgatesourcen_G lab=cascodebias}
C {lab_pin.sym} 420 3350 0 0 {name=l_XMgatesourcen_S lab=vdd}
C {lab_pin.sym} 420 3380 0 0 {name=l_XMgatesourcen_B lab=vdd}
T {short and wide, low drop at 3.0 V} 460 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 3380 0 0 {name=Mgatesink model=sg13_hv_nmos spiceprefix=X w=1u l=2u ng=1 m=1}
C {lab_pin.sym} 940 3350 0 0 {name=l_XMgatesink_D lab=cascodebias}
C {lab_pin.sym} 900 3380 0 1 {name=l_XMgatesink_G lab=vbn}
C {lab_pin.sym} 940 3410 0 0 {name=l_XMgatesink_S lab=vss}
C {lab_pin.sym} 940 3380 0 0 {name=l_XMgatesink_B lab=vss}
T {quarter unit sink, I_o/4} 980 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 3380 0 0 {name=Mgatemirror model=sg13_hv_pmos spiceprefix=X w=8u l=1u ng=1 m=1}
C {lab_pin.sym} 1460 3410 0 0 {name=l_XMgatemirror_D lab=cascodebias}
C {lab_pin.sym} 1420 3380 0 1 {name=l_XMgatemirror_G lab=cascodebias}
C {lab_pin.sym} 1460 3350 0 0 {name=l_XMgatemirror_S lab=vdd}
C {lab_pin.sym} 1460 3380 0 0 {name=l_XMgatemirror_B lab=vdd}
T {short and wide, low drop at 3.0 V} 1500 3360 0 0 0.2 0.2 {}
