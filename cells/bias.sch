v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: imported from its SPICE draft by tools/spice_to_xschem.py} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=iin sim_pinnumber=1}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vbn sim_pinnumber=2}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vbp sim_pinnumber=3}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vcas sim_pinnumber=4}
C {iopin.sym} 0 160 0 0 {name=p5 lab=icomp sim_pinnumber=5}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vdd sim_pinnumber=6}
C {iopin.sym} 0 240 0 0 {name=p7 lab=vss sim_pinnumber=7}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=Mp0 model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {lab_pin.sym} 420 30 0 0 {name=l_XMp0_D lab=iin}
C {lab_pin.sym} 380 0 0 1 {name=l_XMp0_G lab=vbp}
C {lab_pin.sym} 420 -30 0 0 {name=l_XMp0_S lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l_XMp0_B lab=vdd}
T {unit source diode, takes dac current} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 0 0 0 {name=Rlink model=rppd spiceprefix=X w=1u l=1u m=1 b=0 body=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l_XRlink_P lab=iin}
C {lab_pin.sym} 920 30 0 0 {name=l_XRlink_M lab=vbp}
T {diode link, carries no current} 980 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=Mp1 model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {lab_pin.sym} 1460 30 0 0 {name=l_XMp1_D lab=vbn}
C {lab_pin.sym} 1420 0 0 1 {name=l_XMp1_G lab=vbp}
C {lab_pin.sym} 1460 -30 0 0 {name=l_XMp1_S lab=vdd}
C {lab_pin.sym} 1460 0 0 0 {name=l_XMp1_B lab=vdd}
T {unit source, copy for vbn} 1500 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 0 0 0 {name=Mn0 model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 1980 -30 0 0 {name=l_XMn0_D lab=vbn}
C {lab_pin.sym} 1940 0 0 1 {name=l_XMn0_G lab=vbn}
C {lab_pin.sym} 1980 30 0 0 {name=l_XMn0_S lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l_XMn0_B lab=vss}
T {unit sink diode} 2020 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 0 0 0 {name=Mp2 model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {lab_pin.sym} 2500 30 0 0 {name=l_XMp2_D lab=vcas}
C {lab_pin.sym} 2460 0 0 1 {name=l_XMp2_G lab=vbp}
C {lab_pin.sym} 2500 -30 0 0 {name=l_XMp2_S lab=vdd}
C {lab_pin.sym} 2500 0 0 0 {name=l_XMp2_B lab=vdd}
T {unit source, copy for vcas} 2540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=Mc1 model=sg13_hv_nmos spiceprefix=X w=3u l=2u ng=1 m=1}
C {lab_pin.sym} 3020 -30 0 0 {name=l_XMc1_D lab=vcas}
C {lab_pin.sym} 2980 0 0 1 {name=l_XMc1_G lab=vcas}
C {lab_pin.sym} 3020 30 0 0 {name=l_XMc1_S lab=vmid}
C {lab_pin.sym} 3020 0 0 0 {name=l_XMc1_B lab=vss}
T {upper diode, 1.2 V at Io} 3060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=Mc2 model=sg13_hv_nmos spiceprefix=X w=3u l=2u ng=1 m=1}
C {lab_pin.sym} 420 230 0 0 {name=l_XMc2_D lab=vmid}
C {lab_pin.sym} 380 260 0 1 {name=l_XMc2_G lab=vmid}
C {lab_pin.sym} 420 290 0 0 {name=l_XMc2_S lab=vss}
C {lab_pin.sym} 420 260 0 0 {name=l_XMc2_B lab=vss}
T {lower diode, 1.2 V at Io} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 260 0 0 {name=Mp3 model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {lab_pin.sym} 940 290 0 0 {name=l_XMp3_D lab=gdrv}
C {lab_pin.sym} 900 260 0 1 {name=l_XMp3_G lab=vbp}
C {lab_pin.sym} 940 230 0 0 {name=l_XMp3_S lab=vdd}
C {lab_pin.sym} 940 260 0 0 {name=l_XMp3_B lab=vdd}
T {unit source, feeds VBE loop} 980 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 260 0 0 {name=Mcq model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 1460 230 0 0 {name=l_XMcq_D lab=gdrv}
C {lab_pin.sym} 1420 260 0 1 {name=l_XMcq_G lab=vcas}
C {lab_pin.sym} 1460 290 0 0 {name=l_XMcq_S lab=qc}
C {lab_pin.sym} 1460 260 0 0 {name=l_XMcq_B lab=vss}
T {cascode, holds VCE near 1.3 V} 1500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1960 260 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 230 0 0 {name=l_XQ1_C lab=qc}
C {lab_pin.sym} 1940 260 0 1 {name=l_XQ1_B lab=vbe}
C {lab_pin.sym} 1980 290 0 0 {name=l_XQ1_E lab=vss}
C {lab_pin.sym} 1980 260 0 0 {name=l_XQ1_S lab=vss}
T {sets VBE across rref} 2020 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 260 0 0 {name=Mf model=sg13_hv_nmos spiceprefix=X w=8u l=1u ng=1 m=1}
C {lab_pin.sym} 2500 230 0 0 {name=l_XMf_D lab=icomp}
C {lab_pin.sym} 2460 260 0 1 {name=l_XMf_G lab=gdrv}
C {lab_pin.sym} 2500 290 0 0 {name=l_XMf_S lab=vbe}
C {lab_pin.sym} 2500 260 0 0 {name=l_XMf_B lab=vss}
T {follower, carries VBE over R} 2540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 260 0 0 {name=Rc model=rppd spiceprefix=X w=1u l=70u m=1 b=0 body=vss}
C {lab_pin.sym} 3000 230 0 0 {name=l_XRc_P lab=vbe}
C {lab_pin.sym} 3000 290 0 0 {name=l_XRc_M lab=vss}
T {40 uA at 0.75 V} 3060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 520 0 0 {name=Cc model=cap_cmim spiceprefix=X w=6u l=6u m=1}
C {lab_pin.sym} 400 490 0 0 {name=l_XCc_c0 lab=gdrv}
C {lab_pin.sym} 400 550 0 0 {name=l_XCc_c1 lab=vss}
T {loop compensation} 460 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 520 0 0 {name=Cw1 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 920 490 0 0 {name=l_XCw1_c0 lab=vbp}
C {lab_pin.sym} 920 550 0 0 {name=l_XCw1_c1 lab=vss}
T {gate wire load} 980 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 520 0 0 {name=Cw2 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 1440 490 0 0 {name=l_XCw2_c0 lab=vbn}
C {lab_pin.sym} 1440 550 0 0 {name=l_XCw2_c1 lab=vss}
T {gate wire load} 1500 500 0 0 0.2 0.2 {}
