v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interface: imported from its SPICE draft by tools/spice_to_xschem.py} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=code5_lv sim_pinnumber=1}
C {iopin.sym} 0 40 0 0 {name=p2 lab=code4_lv sim_pinnumber=2}
C {iopin.sym} 0 80 0 0 {name=p3 lab=code3_lv sim_pinnumber=3}
C {iopin.sym} 0 120 0 0 {name=p4 lab=code2_lv sim_pinnumber=4}
C {iopin.sym} 0 160 0 0 {name=p5 lab=code1_lv sim_pinnumber=5}
C {iopin.sym} 0 200 0 0 {name=p6 lab=code0_lv sim_pinnumber=6}
C {iopin.sym} 0 240 0 0 {name=p7 lab=osc_en_lv sim_pinnumber=7}
C {iopin.sym} 0 280 0 0 {name=p8 lab=osc_lv sim_pinnumber=8}
C {iopin.sym} 0 320 0 0 {name=p9 lab=code5 sim_pinnumber=9}
C {iopin.sym} 0 360 0 0 {name=p10 lab=code4 sim_pinnumber=10}
C {iopin.sym} 0 400 0 0 {name=p11 lab=code3 sim_pinnumber=11}
C {iopin.sym} 0 440 0 0 {name=p12 lab=code2 sim_pinnumber=12}
C {iopin.sym} 0 480 0 0 {name=p13 lab=code1 sim_pinnumber=13}
C {iopin.sym} 0 520 0 0 {name=p14 lab=code0 sim_pinnumber=14}
C {iopin.sym} 0 560 0 0 {name=p15 lab=osc_en sim_pinnumber=15}
C {iopin.sym} 0 600 0 0 {name=p16 lab=osc sim_pinnumber=16}
C {iopin.sym} 0 640 0 0 {name=p17 lab=vdd sim_pinnumber=17}
C {iopin.sym} 0 680 0 0 {name=p18 lab=vddd sim_pinnumber=18}
C {iopin.sym} 0 720 0 0 {name=p19 lab=vss sim_pinnumber=19}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mcode5_ip model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 420 30 0 0 {name=l_XMcode5_ip_D lab=code5_b}
C {lab_pin.sym} 380 0 0 1 {name=l_XMcode5_ip_G lab=code5_lv}
C {lab_pin.sym} 420 -30 0 0 {name=l_XMcode5_ip_S lab=vddd}
C {lab_pin.sym} 420 0 0 0 {name=l_XMcode5_ip_B lab=vddd}
T {code5 complement, thin oxide on vddd} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 0 0 0 {name=Mcode5_in model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 940 -30 0 0 {name=l_XMcode5_in_D lab=code5_b}
C {lab_pin.sym} 900 0 0 1 {name=l_XMcode5_in_G lab=code5_lv}
C {lab_pin.sym} 940 30 0 0 {name=l_XMcode5_in_S lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l_XMcode5_in_B lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=Mcode5_n1 model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=2 m=1}
C {lab_pin.sym} 1460 -30 0 0 {name=l_XMcode5_n1_D lab=code5_x}
C {lab_pin.sym} 1420 0 0 1 {name=l_XMcode5_n1_G lab=code5_lv}
C {lab_pin.sym} 1460 30 0 0 {name=l_XMcode5_n1_S lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l_XMcode5_n1_B lab=vss}
T {code5 pull-down, wins at 1.08 V gate drive} 1500 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 0 0 0 {name=Mcode5_n2 model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=2 m=1}
C {lab_pin.sym} 1980 -30 0 0 {name=l_XMcode5_n2_D lab=code5_xb}
C {lab_pin.sym} 1940 0 0 1 {name=l_XMcode5_n2_G lab=code5_b}
C {lab_pin.sym} 1980 30 0 0 {name=l_XMcode5_n2_S lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l_XMcode5_n2_B lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 0 0 0 {name=Mcode5_p1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 2500 30 0 0 {name=l_XMcode5_p1_D lab=code5_x}
C {lab_pin.sym} 2460 0 0 1 {name=l_XMcode5_p1_G lab=code5_xb}
C {lab_pin.sym} 2500 -30 0 0 {name=l_XMcode5_p1_S lab=vdd}
C {lab_pin.sym} 2500 0 0 0 {name=l_XMcode5_p1_B lab=vdd}
T {code5 weak cross-coupled load} 2540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=Mcode5_p2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 3020 30 0 0 {name=l_XMcode5_p2_D lab=code5_xb}
C {lab_pin.sym} 2980 0 0 1 {name=l_XMcode5_p2_G lab=code5_x}
C {lab_pin.sym} 3020 -30 0 0 {name=l_XMcode5_p2_S lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l_XMcode5_p2_B lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 260 0 0 {name=Mcode5_op model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 420 290 0 0 {name=l_XMcode5_op_D lab=code5}
C {lab_pin.sym} 380 260 0 1 {name=l_XMcode5_op_G lab=code5_x}
C {lab_pin.sym} 420 230 0 0 {name=l_XMcode5_op_S lab=vdd}
C {lab_pin.sym} 420 260 0 0 {name=l_XMcode5_op_B lab=vdd}
T {code5 output inverter at vdd} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 260 0 0 {name=Mcode5_on model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 940 230 0 0 {name=l_XMcode5_on_D lab=code5}
C {lab_pin.sym} 900 260 0 1 {name=l_XMcode5_on_G lab=code5_x}
C {lab_pin.sym} 940 290 0 0 {name=l_XMcode5_on_S lab=vss}
C {lab_pin.sym} 940 260 0 0 {name=l_XMcode5_on_B lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 260 0 0 {name=Ccode5_w model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 1440 230 0 0 {name=l_XCcode5_w_c0 lab=code5}
C {lab_pin.sym} 1440 290 0 0 {name=l_XCcode5_w_c1 lab=vss}
T {code5 estimated wire load} 1500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 260 0 0 {name=Mcode4_ip model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1980 290 0 0 {name=l_XMcode4_ip_D lab=code4_b}
C {lab_pin.sym} 1940 260 0 1 {name=l_XMcode4_ip_G lab=code4_lv}
C {lab_pin.sym} 1980 230 0 0 {name=l_XMcode4_ip_S lab=vddd}
C {lab_pin.sym} 1980 260 0 0 {name=l_XMcode4_ip_B lab=vddd}
T {code4 complement, thin oxide on vddd} 2020 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 260 0 0 {name=Mcode4_in model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2500 230 0 0 {name=l_XMcode4_in_D lab=code4_b}
C {lab_pin.sym} 2460 260 0 1 {name=l_XMcode4_in_G lab=code4_lv}
C {lab_pin.sym} 2500 290 0 0 {name=l_XMcode4_in_S lab=vss}
C {lab_pin.sym} 2500 260 0 0 {name=l_XMcode4_in_B lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 260 0 0 {name=Mcode4_n1 model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=2 m=1}
C {lab_pin.sym} 3020 230 0 0 {name=l_XMcode4_n1_D lab=code4_x}
C {lab_pin.sym} 2980 260 0 1 {name=l_XMcode4_n1_G lab=code4_lv}
C {lab_pin.sym} 3020 290 0 0 {name=l_XMcode4_n1_S lab=vss}
C {lab_pin.sym} 3020 260 0 0 {name=l_XMcode4_n1_B lab=vss}
T {code4 pull-down, wins at 1.08 V gate drive} 3060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=Mcode4_n2 model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=2 m=1}
C {lab_pin.sym} 420 490 0 0 {name=l_XMcode4_n2_D lab=code4_xb}
C {lab_pin.sym} 380 520 0 1 {name=l_XMcode4_n2_G lab=code4_b}
C {lab_pin.sym} 420 550 0 0 {name=l_XMcode4_n2_S lab=vss}
C {lab_pin.sym} 420 520 0 0 {name=l_XMcode4_n2_B lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 520 0 0 {name=Mcode4_p1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 940 550 0 0 {name=l_XMcode4_p1_D lab=code4_x}
C {lab_pin.sym} 900 520 0 1 {name=l_XMcode4_p1_G lab=code4_xb}
C {lab_pin.sym} 940 490 0 0 {name=l_XMcode4_p1_S lab=vdd}
C {lab_pin.sym} 940 520 0 0 {name=l_XMcode4_p1_B lab=vdd}
T {code4 weak cross-coupled load} 980 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 520 0 0 {name=Mcode4_p2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 1460 550 0 0 {name=l_XMcode4_p2_D lab=code4_xb}
C {lab_pin.sym} 1420 520 0 1 {name=l_XMcode4_p2_G lab=code4_x}
C {lab_pin.sym} 1460 490 0 0 {name=l_XMcode4_p2_S lab=vdd}
C {lab_pin.sym} 1460 520 0 0 {name=l_XMcode4_p2_B lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 520 0 0 {name=Mcode4_op model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1980 550 0 0 {name=l_XMcode4_op_D lab=code4}
C {lab_pin.sym} 1940 520 0 1 {name=l_XMcode4_op_G lab=code4_x}
C {lab_pin.sym} 1980 490 0 0 {name=l_XMcode4_op_S lab=vdd}
C {lab_pin.sym} 1980 520 0 0 {name=l_XMcode4_op_B lab=vdd}
T {code4 output inverter at vdd} 2020 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 520 0 0 {name=Mcode4_on model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2500 490 0 0 {name=l_XMcode4_on_D lab=code4}
C {lab_pin.sym} 2460 520 0 1 {name=l_XMcode4_on_G lab=code4_x}
C {lab_pin.sym} 2500 550 0 0 {name=l_XMcode4_on_S lab=vss}
C {lab_pin.sym} 2500 520 0 0 {name=l_XMcode4_on_B lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 520 0 0 {name=Ccode4_w model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 3000 490 0 0 {name=l_XCcode4_w_c0 lab=code4}
C {lab_pin.sym} 3000 550 0 0 {name=l_XCcode4_w_c1 lab=vss}
T {code4 estimated wire load} 3060 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 780 0 0 {name=Mcode3_ip model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 420 810 0 0 {name=l_XMcode3_ip_D lab=code3_b}
C {lab_pin.sym} 380 780 0 1 {name=l_XMcode3_ip_G lab=code3_lv}
C {lab_pin.sym} 420 750 0 0 {name=l_XMcode3_ip_S lab=vddd}
C {lab_pin.sym} 420 780 0 0 {name=l_XMcode3_ip_B lab=vddd}
T {code3 complement, thin oxide on vddd} 460 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 780 0 0 {name=Mcode3_in model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 940 750 0 0 {name=l_XMcode3_in_D lab=code3_b}
C {lab_pin.sym} 900 780 0 1 {name=l_XMcode3_in_G lab=code3_lv}
C {lab_pin.sym} 940 810 0 0 {name=l_XMcode3_in_S lab=vss}
C {lab_pin.sym} 940 780 0 0 {name=l_XMcode3_in_B lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 780 0 0 {name=Mcode3_n1 model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=2 m=1}
C {lab_pin.sym} 1460 750 0 0 {name=l_XMcode3_n1_D lab=code3_x}
C {lab_pin.sym} 1420 780 0 1 {name=l_XMcode3_n1_G lab=code3_lv}
C {lab_pin.sym} 1460 810 0 0 {name=l_XMcode3_n1_S lab=vss}
C {lab_pin.sym} 1460 780 0 0 {name=l_XMcode3_n1_B lab=vss}
T {code3 pull-down, wins at 1.08 V gate drive} 1500 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 780 0 0 {name=Mcode3_n2 model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=2 m=1}
C {lab_pin.sym} 1980 750 0 0 {name=l_XMcode3_n2_D lab=code3_xb}
C {lab_pin.sym} 1940 780 0 1 {name=l_XMcode3_n2_G lab=code3_b}
C {lab_pin.sym} 1980 810 0 0 {name=l_XMcode3_n2_S lab=vss}
C {lab_pin.sym} 1980 780 0 0 {name=l_XMcode3_n2_B lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 780 0 0 {name=Mcode3_p1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 2500 810 0 0 {name=l_XMcode3_p1_D lab=code3_x}
C {lab_pin.sym} 2460 780 0 1 {name=l_XMcode3_p1_G lab=code3_xb}
C {lab_pin.sym} 2500 750 0 0 {name=l_XMcode3_p1_S lab=vdd}
C {lab_pin.sym} 2500 780 0 0 {name=l_XMcode3_p1_B lab=vdd}
T {code3 weak cross-coupled load} 2540 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 780 0 0 {name=Mcode3_p2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 3020 810 0 0 {name=l_XMcode3_p2_D lab=code3_xb}
C {lab_pin.sym} 2980 780 0 1 {name=l_XMcode3_p2_G lab=code3_x}
C {lab_pin.sym} 3020 750 0 0 {name=l_XMcode3_p2_S lab=vdd}
C {lab_pin.sym} 3020 780 0 0 {name=l_XMcode3_p2_B lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1040 0 0 {name=Mcode3_op model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 420 1070 0 0 {name=l_XMcode3_op_D lab=code3}
C {lab_pin.sym} 380 1040 0 1 {name=l_XMcode3_op_G lab=code3_x}
C {lab_pin.sym} 420 1010 0 0 {name=l_XMcode3_op_S lab=vdd}
C {lab_pin.sym} 420 1040 0 0 {name=l_XMcode3_op_B lab=vdd}
T {code3 output inverter at vdd} 460 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 1040 0 0 {name=Mcode3_on model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 940 1010 0 0 {name=l_XMcode3_on_D lab=code3}
C {lab_pin.sym} 900 1040 0 1 {name=l_XMcode3_on_G lab=code3_x}
C {lab_pin.sym} 940 1070 0 0 {name=l_XMcode3_on_S lab=vss}
C {lab_pin.sym} 940 1040 0 0 {name=l_XMcode3_on_B lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 1040 0 0 {name=Ccode3_w model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 1440 1010 0 0 {name=l_XCcode3_w_c0 lab=code3}
C {lab_pin.sym} 1440 1070 0 0 {name=l_XCcode3_w_c1 lab=vss}
T {code3 estimated wire load} 1500 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1040 0 0 {name=Mcode2_ip model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1980 1070 0 0 {name=l_XMcode2_ip_D lab=code2_b}
C {lab_pin.sym} 1940 1040 0 1 {name=l_XMcode2_ip_G lab=code2_lv}
C {lab_pin.sym} 1980 1010 0 0 {name=l_XMcode2_ip_S lab=vddd}
C {lab_pin.sym} 1980 1040 0 0 {name=l_XMcode2_ip_B lab=vddd}
T {code2 complement, thin oxide on vddd} 2020 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 1040 0 0 {name=Mcode2_in model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2500 1010 0 0 {name=l_XMcode2_in_D lab=code2_b}
C {lab_pin.sym} 2460 1040 0 1 {name=l_XMcode2_in_G lab=code2_lv}
C {lab_pin.sym} 2500 1070 0 0 {name=l_XMcode2_in_S lab=vss}
C {lab_pin.sym} 2500 1040 0 0 {name=l_XMcode2_in_B lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1040 0 0 {name=Mcode2_n1 model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=2 m=1}
C {lab_pin.sym} 3020 1010 0 0 {name=l_XMcode2_n1_D lab=code2_x}
C {lab_pin.sym} 2980 1040 0 1 {name=l_XMcode2_n1_G lab=code2_lv}
C {lab_pin.sym} 3020 1070 0 0 {name=l_XMcode2_n1_S lab=vss}
C {lab_pin.sym} 3020 1040 0 0 {name=l_XMcode2_n1_B lab=vss}
T {code2 pull-down, wins at 1.08 V gate drive} 3060 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1300 0 0 {name=Mcode2_n2 model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=2 m=1}
C {lab_pin.sym} 420 1270 0 0 {name=l_XMcode2_n2_D lab=code2_xb}
C {lab_pin.sym} 380 1300 0 1 {name=l_XMcode2_n2_G lab=code2_b}
C {lab_pin.sym} 420 1330 0 0 {name=l_XMcode2_n2_S lab=vss}
C {lab_pin.sym} 420 1300 0 0 {name=l_XMcode2_n2_B lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1300 0 0 {name=Mcode2_p1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 940 1330 0 0 {name=l_XMcode2_p1_D lab=code2_x}
C {lab_pin.sym} 900 1300 0 1 {name=l_XMcode2_p1_G lab=code2_xb}
C {lab_pin.sym} 940 1270 0 0 {name=l_XMcode2_p1_S lab=vdd}
C {lab_pin.sym} 940 1300 0 0 {name=l_XMcode2_p1_B lab=vdd}
T {code2 weak cross-coupled load} 980 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1300 0 0 {name=Mcode2_p2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 1460 1330 0 0 {name=l_XMcode2_p2_D lab=code2_xb}
C {lab_pin.sym} 1420 1300 0 1 {name=l_XMcode2_p2_G lab=code2_x}
C {lab_pin.sym} 1460 1270 0 0 {name=l_XMcode2_p2_S lab=vdd}
C {lab_pin.sym} 1460 1300 0 0 {name=l_XMcode2_p2_B lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 1300 0 0 {name=Mcode2_op model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1980 1330 0 0 {name=l_XMcode2_op_D lab=code2}
C {lab_pin.sym} 1940 1300 0 1 {name=l_XMcode2_op_G lab=code2_x}
C {lab_pin.sym} 1980 1270 0 0 {name=l_XMcode2_op_S lab=vdd}
C {lab_pin.sym} 1980 1300 0 0 {name=l_XMcode2_op_B lab=vdd}
T {code2 output inverter at vdd} 2020 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 1300 0 0 {name=Mcode2_on model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2500 1270 0 0 {name=l_XMcode2_on_D lab=code2}
C {lab_pin.sym} 2460 1300 0 1 {name=l_XMcode2_on_G lab=code2_x}
C {lab_pin.sym} 2500 1330 0 0 {name=l_XMcode2_on_S lab=vss}
C {lab_pin.sym} 2500 1300 0 0 {name=l_XMcode2_on_B lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 1300 0 0 {name=Ccode2_w model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 3000 1270 0 0 {name=l_XCcode2_w_c0 lab=code2}
C {lab_pin.sym} 3000 1330 0 0 {name=l_XCcode2_w_c1 lab=vss}
T {code2 estimated wire load} 3060 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1560 0 0 {name=Mcode1_ip model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 420 1590 0 0 {name=l_XMcode1_ip_D lab=code1_b}
C {lab_pin.sym} 380 1560 0 1 {name=l_XMcode1_ip_G lab=code1_lv}
C {lab_pin.sym} 420 1530 0 0 {name=l_XMcode1_ip_S lab=vddd}
C {lab_pin.sym} 420 1560 0 0 {name=l_XMcode1_ip_B lab=vddd}
T {code1 complement, thin oxide on vddd} 460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1560 0 0 {name=Mcode1_in model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 940 1530 0 0 {name=l_XMcode1_in_D lab=code1_b}
C {lab_pin.sym} 900 1560 0 1 {name=l_XMcode1_in_G lab=code1_lv}
C {lab_pin.sym} 940 1590 0 0 {name=l_XMcode1_in_S lab=vss}
C {lab_pin.sym} 940 1560 0 0 {name=l_XMcode1_in_B lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1560 0 0 {name=Mcode1_n1 model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=2 m=1}
C {lab_pin.sym} 1460 1530 0 0 {name=l_XMcode1_n1_D lab=code1_x}
C {lab_pin.sym} 1420 1560 0 1 {name=l_XMcode1_n1_G lab=code1_lv}
C {lab_pin.sym} 1460 1590 0 0 {name=l_XMcode1_n1_S lab=vss}
C {lab_pin.sym} 1460 1560 0 0 {name=l_XMcode1_n1_B lab=vss}
T {code1 pull-down, wins at 1.08 V gate drive} 1500 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 1560 0 0 {name=Mcode1_n2 model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=2 m=1}
C {lab_pin.sym} 1980 1530 0 0 {name=l_XMcode1_n2_D lab=code1_xb}
C {lab_pin.sym} 1940 1560 0 1 {name=l_XMcode1_n2_G lab=code1_b}
C {lab_pin.sym} 1980 1590 0 0 {name=l_XMcode1_n2_S lab=vss}
C {lab_pin.sym} 1980 1560 0 0 {name=l_XMcode1_n2_B lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 1560 0 0 {name=Mcode1_p1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 2500 1590 0 0 {name=l_XMcode1_p1_D lab=code1_x}
C {lab_pin.sym} 2460 1560 0 1 {name=l_XMcode1_p1_G lab=code1_xb}
C {lab_pin.sym} 2500 1530 0 0 {name=l_XMcode1_p1_S lab=vdd}
C {lab_pin.sym} 2500 1560 0 0 {name=l_XMcode1_p1_B lab=vdd}
T {code1 weak cross-coupled load} 2540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1560 0 0 {name=Mcode1_p2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 3020 1590 0 0 {name=l_XMcode1_p2_D lab=code1_xb}
C {lab_pin.sym} 2980 1560 0 1 {name=l_XMcode1_p2_G lab=code1_x}
C {lab_pin.sym} 3020 1530 0 0 {name=l_XMcode1_p2_S lab=vdd}
C {lab_pin.sym} 3020 1560 0 0 {name=l_XMcode1_p2_B lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1820 0 0 {name=Mcode1_op model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 420 1850 0 0 {name=l_XMcode1_op_D lab=code1}
C {lab_pin.sym} 380 1820 0 1 {name=l_XMcode1_op_G lab=code1_x}
C {lab_pin.sym} 420 1790 0 0 {name=l_XMcode1_op_S lab=vdd}
C {lab_pin.sym} 420 1820 0 0 {name=l_XMcode1_op_B lab=vdd}
T {code1 output inverter at vdd} 460 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 1820 0 0 {name=Mcode1_on model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 940 1790 0 0 {name=l_XMcode1_on_D lab=code1}
C {lab_pin.sym} 900 1820 0 1 {name=l_XMcode1_on_G lab=code1_x}
C {lab_pin.sym} 940 1850 0 0 {name=l_XMcode1_on_S lab=vss}
C {lab_pin.sym} 940 1820 0 0 {name=l_XMcode1_on_B lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 1820 0 0 {name=Ccode1_w model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 1440 1790 0 0 {name=l_XCcode1_w_c0 lab=code1}
C {lab_pin.sym} 1440 1850 0 0 {name=l_XCcode1_w_c1 lab=vss}
T {code1 estimated wire load} 1500 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1820 0 0 {name=Mcode0_ip model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1980 1850 0 0 {name=l_XMcode0_ip_D lab=code0_b}
C {lab_pin.sym} 1940 1820 0 1 {name=l_XMcode0_ip_G lab=code0_lv}
C {lab_pin.sym} 1980 1790 0 0 {name=l_XMcode0_ip_S lab=vddd}
C {lab_pin.sym} 1980 1820 0 0 {name=l_XMcode0_ip_B lab=vddd}
T {code0 complement, thin oxide on vddd} 2020 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 1820 0 0 {name=Mcode0_in model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2500 1790 0 0 {name=l_XMcode0_in_D lab=code0_b}
C {lab_pin.sym} 2460 1820 0 1 {name=l_XMcode0_in_G lab=code0_lv}
C {lab_pin.sym} 2500 1850 0 0 {name=l_XMcode0_in_S lab=vss}
C {lab_pin.sym} 2500 1820 0 0 {name=l_XMcode0_in_B lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1820 0 0 {name=Mcode0_n1 model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=2 m=1}
C {lab_pin.sym} 3020 1790 0 0 {name=l_XMcode0_n1_D lab=code0_x}
C {lab_pin.sym} 2980 1820 0 1 {name=l_XMcode0_n1_G lab=code0_lv}
C {lab_pin.sym} 3020 1850 0 0 {name=l_XMcode0_n1_S lab=vss}
C {lab_pin.sym} 3020 1820 0 0 {name=l_XMcode0_n1_B lab=vss}
T {code0 pull-down, wins at 1.08 V gate drive} 3060 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2080 0 0 {name=Mcode0_n2 model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=2 m=1}
C {lab_pin.sym} 420 2050 0 0 {name=l_XMcode0_n2_D lab=code0_xb}
C {lab_pin.sym} 380 2080 0 1 {name=l_XMcode0_n2_G lab=code0_b}
C {lab_pin.sym} 420 2110 0 0 {name=l_XMcode0_n2_S lab=vss}
C {lab_pin.sym} 420 2080 0 0 {name=l_XMcode0_n2_B lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 2080 0 0 {name=Mcode0_p1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 940 2110 0 0 {name=l_XMcode0_p1_D lab=code0_x}
C {lab_pin.sym} 900 2080 0 1 {name=l_XMcode0_p1_G lab=code0_xb}
C {lab_pin.sym} 940 2050 0 0 {name=l_XMcode0_p1_S lab=vdd}
C {lab_pin.sym} 940 2080 0 0 {name=l_XMcode0_p1_B lab=vdd}
T {code0 weak cross-coupled load} 980 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 2080 0 0 {name=Mcode0_p2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 1460 2110 0 0 {name=l_XMcode0_p2_D lab=code0_xb}
C {lab_pin.sym} 1420 2080 0 1 {name=l_XMcode0_p2_G lab=code0_x}
C {lab_pin.sym} 1460 2050 0 0 {name=l_XMcode0_p2_S lab=vdd}
C {lab_pin.sym} 1460 2080 0 0 {name=l_XMcode0_p2_B lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 2080 0 0 {name=Mcode0_op model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1980 2110 0 0 {name=l_XMcode0_op_D lab=code0}
C {lab_pin.sym} 1940 2080 0 1 {name=l_XMcode0_op_G lab=code0_x}
C {lab_pin.sym} 1980 2050 0 0 {name=l_XMcode0_op_S lab=vdd}
C {lab_pin.sym} 1980 2080 0 0 {name=l_XMcode0_op_B lab=vdd}
T {code0 output inverter at vdd} 2020 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 2080 0 0 {name=Mcode0_on model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2500 2050 0 0 {name=l_XMcode0_on_D lab=code0}
C {lab_pin.sym} 2460 2080 0 1 {name=l_XMcode0_on_G lab=code0_x}
C {lab_pin.sym} 2500 2110 0 0 {name=l_XMcode0_on_S lab=vss}
C {lab_pin.sym} 2500 2080 0 0 {name=l_XMcode0_on_B lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 2080 0 0 {name=Ccode0_w model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 3000 2050 0 0 {name=l_XCcode0_w_c0 lab=code0}
C {lab_pin.sym} 3000 2110 0 0 {name=l_XCcode0_w_c1 lab=vss}
T {code0 estimated wire load} 3060 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2340 0 0 {name=Mosc_en_ip model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 420 2370 0 0 {name=l_XMosc_en_ip_D lab=osc_en_b}
C {lab_pin.sym} 380 2340 0 1 {name=l_XMosc_en_ip_G lab=osc_en_lv}
C {lab_pin.sym} 420 2310 0 0 {name=l_XMosc_en_ip_S lab=vddd}
C {lab_pin.sym} 420 2340 0 0 {name=l_XMosc_en_ip_B lab=vddd}
T {osc_en complement, thin oxide on vddd} 460 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 2340 0 0 {name=Mosc_en_in model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 940 2310 0 0 {name=l_XMosc_en_in_D lab=osc_en_b}
C {lab_pin.sym} 900 2340 0 1 {name=l_XMosc_en_in_G lab=osc_en_lv}
C {lab_pin.sym} 940 2370 0 0 {name=l_XMosc_en_in_S lab=vss}
C {lab_pin.sym} 940 2340 0 0 {name=l_XMosc_en_in_B lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 2340 0 0 {name=Mosc_en_n1 model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=2 m=1}
C {lab_pin.sym} 1460 2310 0 0 {name=l_XMosc_en_n1_D lab=osc_en_x}
C {lab_pin.sym} 1420 2340 0 1 {name=l_XMosc_en_n1_G lab=osc_en_lv}
C {lab_pin.sym} 1460 2370 0 0 {name=l_XMosc_en_n1_S lab=vss}
C {lab_pin.sym} 1460 2340 0 0 {name=l_XMosc_en_n1_B lab=vss}
T {osc_en pull-down, wins at 1.08 V gate drive} 1500 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 2340 0 0 {name=Mosc_en_n2 model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=2 m=1}
C {lab_pin.sym} 1980 2310 0 0 {name=l_XMosc_en_n2_D lab=osc_en_xb}
C {lab_pin.sym} 1940 2340 0 1 {name=l_XMosc_en_n2_G lab=osc_en_b}
C {lab_pin.sym} 1980 2370 0 0 {name=l_XMosc_en_n2_S lab=vss}
C {lab_pin.sym} 1980 2340 0 0 {name=l_XMosc_en_n2_B lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 2340 0 0 {name=Mosc_en_p1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 2500 2370 0 0 {name=l_XMosc_en_p1_D lab=osc_en_x}
C {lab_pin.sym} 2460 2340 0 1 {name=l_XMosc_en_p1_G lab=osc_en_xb}
C {lab_pin.sym} 2500 2310 0 0 {name=l_XMosc_en_p1_S lab=vdd}
C {lab_pin.sym} 2500 2340 0 0 {name=l_XMosc_en_p1_B lab=vdd}
T {osc_en weak cross-coupled load} 2540 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 2340 0 0 {name=Mosc_en_p2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 3020 2370 0 0 {name=l_XMosc_en_p2_D lab=osc_en_xb}
C {lab_pin.sym} 2980 2340 0 1 {name=l_XMosc_en_p2_G lab=osc_en_x}
C {lab_pin.sym} 3020 2310 0 0 {name=l_XMosc_en_p2_S lab=vdd}
C {lab_pin.sym} 3020 2340 0 0 {name=l_XMosc_en_p2_B lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2600 0 0 {name=Mosc_en_op model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 420 2630 0 0 {name=l_XMosc_en_op_D lab=osc_en}
C {lab_pin.sym} 380 2600 0 1 {name=l_XMosc_en_op_G lab=osc_en_x}
C {lab_pin.sym} 420 2570 0 0 {name=l_XMosc_en_op_S lab=vdd}
C {lab_pin.sym} 420 2600 0 0 {name=l_XMosc_en_op_B lab=vdd}
T {osc_en output inverter at vdd} 460 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 2600 0 0 {name=Mosc_en_on model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 940 2570 0 0 {name=l_XMosc_en_on_D lab=osc_en}
C {lab_pin.sym} 900 2600 0 1 {name=l_XMosc_en_on_G lab=osc_en_x}
C {lab_pin.sym} 940 2630 0 0 {name=l_XMosc_en_on_S lab=vss}
C {lab_pin.sym} 940 2600 0 0 {name=l_XMosc_en_on_B lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 2600 0 0 {name=Cosc_en_w model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 1440 2570 0 0 {name=l_XCosc_en_w_c0 lab=osc_en}
C {lab_pin.sym} 1440 2630 0 0 {name=l_XCosc_en_w_c1 lab=vss}
T {osc_en estimated wire load} 1500 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 2600 0 0 {name=Mosc_p model=sg13_hv_pmos spiceprefix=X w=8u l=0.45u ng=4 m=1}
C {lab_pin.sym} 1980 2630 0 0 {name=l_XMosc_p_D lab=osc_b}
C {lab_pin.sym} 1940 2600 0 1 {name=l_XMosc_p_G lab=osc}
C {lab_pin.sym} 1980 2570 0 0 {name=l_XMosc_p_S lab=vddd}
C {lab_pin.sym} 1980 2600 0 0 {name=l_XMosc_p_B lab=vddd}
T {osc down to vddd, thick oxide takes the vdd gate} 2020 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 2600 0 0 {name=Mosc_n model=sg13_hv_nmos spiceprefix=X w=0.6u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2500 2570 0 0 {name=l_XMosc_n_D lab=osc_b}
C {lab_pin.sym} 2460 2600 0 1 {name=l_XMosc_n_G lab=osc}
C {lab_pin.sym} 2500 2630 0 0 {name=l_XMosc_n_S lab=vss}
C {lab_pin.sym} 2500 2600 0 0 {name=l_XMosc_n_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2600 0 0 {name=Mosc_op model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3020 2630 0 0 {name=l_XMosc_op_D lab=osc_lv}
C {lab_pin.sym} 2980 2600 0 1 {name=l_XMosc_op_G lab=osc_b}
C {lab_pin.sym} 3020 2570 0 0 {name=l_XMosc_op_S lab=vddd}
C {lab_pin.sym} 3020 2600 0 0 {name=l_XMosc_op_B lab=vddd}
T {osc output inverter on vddd} 3060 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2860 0 0 {name=Mosc_on model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 420 2830 0 0 {name=l_XMosc_on_D lab=osc_lv}
C {lab_pin.sym} 380 2860 0 1 {name=l_XMosc_on_G lab=osc_b}
C {lab_pin.sym} 420 2890 0 0 {name=l_XMosc_on_S lab=vss}
C {lab_pin.sym} 420 2860 0 0 {name=l_XMosc_on_B lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 2860 0 0 {name=Cosc_w model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 920 2830 0 0 {name=l_XCosc_w_c0 lab=osc}
C {lab_pin.sym} 920 2890 0 0 {name=l_XCosc_w_c1 lab=vss}
T {estimated wire load} 980 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 2860 0 0 {name=Cosc_lv_w model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 1440 2830 0 0 {name=l_XCosc_lv_w_c0 lab=osc_lv}
C {lab_pin.sym} 1440 2890 0 0 {name=l_XCosc_lv_w_c1 lab=vss}
