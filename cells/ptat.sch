v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptat: imported from its SPICE draft by tools/spice_to_xschem.py} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=iout sim_pinnumber=1}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vdd sim_pinnumber=2}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vss sim_pinnumber=3}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=Mp1 model=sg13_hv_pmos spiceprefix=X w=8u l=4u ng=1 m=1}
C {lab_pin.sym} 420 30 0 0 {name=l_XMp1_D lab=pg}
C {lab_pin.sym} 380 0 0 1 {name=l_XMp1_G lab=pg}
C {lab_pin.sym} 420 -30 0 0 {name=l_XMp1_S lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l_XMp1_B lab=vdd}
T {mirror top, diode side} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 0 0 0 {name=Mp2 model=sg13_hv_pmos spiceprefix=X w=8u l=4u ng=1 m=1}
C {lab_pin.sym} 940 30 0 0 {name=l_XMp2_D lab=ng}
C {lab_pin.sym} 900 0 0 1 {name=l_XMp2_G lab=pg}
C {lab_pin.sym} 940 -30 0 0 {name=l_XMp2_S lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l_XMp2_B lab=vdd}
T {mirror top, copy side} 980 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=Mp3 model=sg13_hv_pmos spiceprefix=X w=8u l=4u ng=1 m=1}
C {lab_pin.sym} 1460 30 0 0 {name=l_XMp3_D lab=iout}
C {lab_pin.sym} 1420 0 0 1 {name=l_XMp3_G lab=pg}
C {lab_pin.sym} 1460 -30 0 0 {name=l_XMp3_S lab=vdd}
C {lab_pin.sym} 1460 0 0 0 {name=l_XMp3_B lab=vdd}
T {output copy, 10u into dac} 1500 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 0 0 0 {name=Mn1 model=sg13_hv_nmos spiceprefix=X w=10u l=4u ng=1 m=1}
C {lab_pin.sym} 1980 -30 0 0 {name=l_XMn1_D lab=pg}
C {lab_pin.sym} 1940 0 0 1 {name=l_XMn1_G lab=ng}
C {lab_pin.sym} 1980 30 0 0 {name=l_XMn1_S lab=e8}
C {lab_pin.sym} 1980 0 0 0 {name=l_XMn1_B lab=vss}
T {long pair, VGS offset below 1 mV} 2020 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 0 0 0 {name=Mn2 model=sg13_hv_nmos spiceprefix=X w=10u l=4u ng=1 m=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l_XMn2_D lab=ng}
C {lab_pin.sym} 2460 0 0 1 {name=l_XMn2_G lab=ng}
C {lab_pin.sym} 2500 30 0 0 {name=l_XMn2_S lab=e1}
C {lab_pin.sym} 2500 0 0 0 {name=l_XMn2_B lab=vss}
T {long pair, VGS offset below 1 mV} 2540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=Rp model=rppd spiceprefix=X w=1u l=21.2u m=1 b=0 body=vss}
C {lab_pin.sym} 3000 -30 0 0 {name=l_XRp_P lab=e8}
C {lab_pin.sym} 3000 30 0 0 {name=l_XRp_M lab=ra}
T {rppd part, sets 10u} 3060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 260 0 0 {name=Rh model=rhigh spiceprefix=X w=8u l=0.2u m=1 b=0 body=vss}
C {lab_pin.sym} 400 230 0 0 {name=l_XRh_P lab=ra}
C {lab_pin.sym} 400 290 0 0 {name=l_XRh_M lab=q8}
T {rhigh part, cancels rppd drift} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 920 260 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 230 0 0 {name=l_XQ1_C lab=e1}
C {lab_pin.sym} 900 260 0 1 {name=l_XQ1_B lab=e1}
C {lab_pin.sym} 940 290 0 0 {name=l_XQ1_E lab=vss}
C {lab_pin.sym} 940 260 0 0 {name=l_XQ1_S lab=vss}
T {single junction side} 980 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 260 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 230 0 0 {name=l_XQ2_C lab=q8}
C {lab_pin.sym} 1420 260 0 1 {name=l_XQ2_B lab=q8}
C {lab_pin.sym} 1460 290 0 0 {name=l_XQ2_E lab=vss}
C {lab_pin.sym} 1460 260 0 0 {name=l_XQ2_S lab=vss}
T {eight junctions, ln8 VT} 1500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1960 260 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 230 0 0 {name=l_XQ3_C lab=q8}
C {lab_pin.sym} 1940 260 0 1 {name=l_XQ3_B lab=q8}
C {lab_pin.sym} 1980 290 0 0 {name=l_XQ3_E lab=vss}
C {lab_pin.sym} 1980 260 0 0 {name=l_XQ3_S lab=vss}
T {eight junctions, ln8 VT} 2020 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2480 260 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2500 230 0 0 {name=l_XQ4_C lab=q8}
C {lab_pin.sym} 2460 260 0 1 {name=l_XQ4_B lab=q8}
C {lab_pin.sym} 2500 290 0 0 {name=l_XQ4_E lab=vss}
C {lab_pin.sym} 2500 260 0 0 {name=l_XQ4_S lab=vss}
T {eight junctions, ln8 VT} 2540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 260 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 230 0 0 {name=l_XQ5_C lab=q8}
C {lab_pin.sym} 2980 260 0 1 {name=l_XQ5_B lab=q8}
C {lab_pin.sym} 3020 290 0 0 {name=l_XQ5_E lab=vss}
C {lab_pin.sym} 3020 260 0 0 {name=l_XQ5_S lab=vss}
T {eight junctions, ln8 VT} 3060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 520 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 490 0 0 {name=l_XQ6_C lab=q8}
C {lab_pin.sym} 380 520 0 1 {name=l_XQ6_B lab=q8}
C {lab_pin.sym} 420 550 0 0 {name=l_XQ6_E lab=vss}
C {lab_pin.sym} 420 520 0 0 {name=l_XQ6_S lab=vss}
T {eight junctions, ln8 VT} 460 500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 920 520 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 490 0 0 {name=l_XQ7_C lab=q8}
C {lab_pin.sym} 900 520 0 1 {name=l_XQ7_B lab=q8}
C {lab_pin.sym} 940 550 0 0 {name=l_XQ7_E lab=vss}
C {lab_pin.sym} 940 520 0 0 {name=l_XQ7_S lab=vss}
T {eight junctions, ln8 VT} 980 500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 520 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 490 0 0 {name=l_XQ8_C lab=q8}
C {lab_pin.sym} 1420 520 0 1 {name=l_XQ8_B lab=q8}
C {lab_pin.sym} 1460 550 0 0 {name=l_XQ8_E lab=vss}
C {lab_pin.sym} 1460 520 0 0 {name=l_XQ8_S lab=vss}
T {eight junctions, ln8 VT} 1500 500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1960 520 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 490 0 0 {name=l_XQ9_C lab=q8}
C {lab_pin.sym} 1940 520 0 1 {name=l_XQ9_B lab=q8}
C {lab_pin.sym} 1980 550 0 0 {name=l_XQ9_E lab=vss}
C {lab_pin.sym} 1980 520 0 0 {name=l_XQ9_S lab=vss}
T {eight junctions, ln8 VT} 2020 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 520 0 0 {name=Mkick model=sg13_hv_pmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {lab_pin.sym} 2500 550 0 0 {name=l_XMkick_D lab=kick}
C {lab_pin.sym} 2460 520 0 1 {name=l_XMkick_G lab=vss}
C {lab_pin.sym} 2500 490 0 0 {name=l_XMkick_S lab=vdd}
C {lab_pin.sym} 2500 520 0 0 {name=l_XMkick_B lab=vdd}
T {weak pull-up, about 1 uA} 2540 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 520 0 0 {name=Msense model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {lab_pin.sym} 3020 490 0 0 {name=l_XMsense_D lab=kick}
C {lab_pin.sym} 2980 520 0 1 {name=l_XMsense_G lab=ng}
C {lab_pin.sym} 3020 550 0 0 {name=l_XMsense_S lab=sense}
C {lab_pin.sym} 3020 520 0 0 {name=l_XMsense_B lab=vss}
T {releases start-up once running} 3060 500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 780 0 0 {name=Qsense model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 750 0 0 {name=l_XQsense_C lab=sense}
C {lab_pin.sym} 380 780 0 1 {name=l_XQsense_B lab=sense}
C {lab_pin.sym} 420 810 0 0 {name=l_XQsense_E lab=vss}
C {lab_pin.sym} 420 780 0 0 {name=l_XQsense_S lab=vss}
T {raises release level by VBE} 460 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 780 0 0 {name=Mstartup model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 940 750 0 0 {name=l_XMstartup_D lab=pg}
C {lab_pin.sym} 900 780 0 1 {name=l_XMstartup_G lab=kick}
C {lab_pin.sym} 940 810 0 0 {name=l_XMstartup_S lab=ng}
C {lab_pin.sym} 940 780 0 0 {name=l_XMstartup_B lab=vss}
T {start-up injector, pg into ng} 980 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 780 0 0 {name=Cw1 model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 1440 750 0 0 {name=l_XCw1_c0 lab=pg}
C {lab_pin.sym} 1440 810 0 0 {name=l_XCw1_c1 lab=vss}
T {gate node wire load} 1500 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1960 780 0 0 {name=Cw2 model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 1960 750 0 0 {name=l_XCw2_c0 lab=ng}
C {lab_pin.sym} 1960 810 0 0 {name=l_XCw2_c1 lab=vss}
T {gate node wire load} 2020 760 0 0 0.2 0.2 {}
