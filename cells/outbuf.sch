v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} -200 -260 0 0 0.4 0.4 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=in_p}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=in_n}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=dcc_p}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=dcc_n}
C {opin.sym} -200 -80 0 0 {name=p5 lab=out_p}
C {opin.sym} -200 -50 0 0 {name=p6 lab=out_n}
C {ipin.sym} -200 -20 0 0 {name=p7 lab=ib}
C {iopin.sym} -200 10 0 0 {name=p8 lab=vcc}
C {iopin.sym} -200 40 0 0 {name=p9 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_MB_d lab=ib}
C {lab_pin.sym} 180 0 0 1 {name=l_MB_g lab=ib}
C {lab_pin.sym} 220 30 0 0 {name=l_MB_s lab=gnd}
C {lab_pin.sym} 220 0 0 0 {name=l_MB_b lab=gnd}
T {20 uA reference diode} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 -30 0 0 {name=l_Q1_c lab=b_n}
C {lab_pin.sym} 440 0 0 1 {name=l_Q1_b lab=in_p}
C {lab_pin.sym} 480 30 0 0 {name=l_Q1_e lab=e1}
C {lab_pin.sym} 480 0 0 0 {name=l_Q1_bn lab=gnd}
T {predriver pair} 490 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 -30 0 0 {name=l_Q2_c lab=b_p}
C {lab_pin.sym} 700 0 0 1 {name=l_Q2_b lab=in_n}
C {lab_pin.sym} 740 30 0 0 {name=l_Q2_e lab=e1}
C {lab_pin.sym} 740 0 0 0 {name=l_Q2_bn lab=gnd}
T {predriver pair} 750 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 0 0 0 {name=MT1 l=1u w=2u ng=1 m=7 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l_MT1_d lab=e1}
C {lab_pin.sym} 960 0 0 1 {name=l_MT1_g lab=ib}
C {lab_pin.sym} 1000 30 0 0 {name=l_MT1_s lab=gnd}
C {lab_pin.sym} 1000 0 0 0 {name=l_MT1_b lab=gnd}
T {predriver tail} 1010 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 0 0 0 {name=R1P w=1e-6 l=4.89e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -30 0 1 {name=l_R1P_p lab=vcc}
C {lab_pin.sym} 1240 30 0 0 {name=l_R1P_m lab=b_p}
T {swing plus dcc offset within 0.3 V} 1270 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R1N w=1e-6 l=4.89e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l_R1N_p lab=vcc}
C {lab_pin.sym} 1500 30 0 0 {name=l_R1N_m lab=b_n}
T {swing plus dcc offset within 0.3 V} 1530 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 0 0 0 {name=CA model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 1 {name=l_CA_p lab=b_p}
C {lab_pin.sym} 1760 30 0 0 {name=l_CA_m lab=b_n}
T {slows node b for dcc range} 1790 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 0 0 0 {name=MD1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 0 {name=l_MD1_d lab=b_p}
C {lab_pin.sym} 2000 0 0 1 {name=l_MD1_g lab=dcc_p}
C {lab_pin.sym} 2040 30 0 0 {name=l_MD1_s lab=sd1}
C {lab_pin.sym} 2040 0 0 0 {name=l_MD1_b lab=gnd}
T {dcc pair} 2050 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 240 0 0 {name=MD2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l_MD2_d lab=b_n}
C {lab_pin.sym} 180 240 0 1 {name=l_MD2_g lab=dcc_n}
C {lab_pin.sym} 220 270 0 0 {name=l_MD2_s lab=sd2}
C {lab_pin.sym} 220 240 0 0 {name=l_MD2_b lab=gnd}
T {dcc pair} 230 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 240 0 0 {name=MTD1 l=1u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 210 0 0 {name=l_MTD1_d lab=sd1}
C {lab_pin.sym} 440 240 0 1 {name=l_MTD1_g lab=ib}
C {lab_pin.sym} 480 270 0 0 {name=l_MTD1_s lab=gnd}
C {lab_pin.sym} 480 240 0 0 {name=l_MTD1_b lab=gnd}
T {dcc tail} 490 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 240 0 0 {name=MTD2 l=1u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 0 {name=l_MTD2_d lab=sd2}
C {lab_pin.sym} 700 240 0 1 {name=l_MTD2_g lab=ib}
C {lab_pin.sym} 740 270 0 0 {name=l_MTD2_s lab=gnd}
C {lab_pin.sym} 740 240 0 0 {name=l_MTD2_b lab=gnd}
T {dcc tail} 750 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 240 0 0 {name=RDEG w=1e-6 l=20.62e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 210 0 1 {name=l_RDEG_p lab=sd1}
C {lab_pin.sym} 980 270 0 0 {name=l_RDEG_m lab=sd2}
T {linear over +-250 mV} 1010 280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 240 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 210 0 0 {name=l_Q5_c lab=c_n}
C {lab_pin.sym} 1220 240 0 1 {name=l_Q5_b lab=b_p}
C {lab_pin.sym} 1260 270 0 0 {name=l_Q5_e lab=e3}
C {lab_pin.sym} 1260 240 0 0 {name=l_Q5_bn lab=gnd}
T {sharpening pair} 1270 280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 240 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 210 0 0 {name=l_Q6_c lab=c_p}
C {lab_pin.sym} 1480 240 0 1 {name=l_Q6_b lab=b_n}
C {lab_pin.sym} 1520 270 0 0 {name=l_Q6_e lab=e3}
C {lab_pin.sym} 1520 240 0 0 {name=l_Q6_bn lab=gnd}
T {sharpening pair} 1530 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 240 0 0 {name=MT3 l=1u w=2u ng=1 m=25 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 210 0 0 {name=l_MT3_d lab=e3}
C {lab_pin.sym} 1740 240 0 1 {name=l_MT3_g lab=ib}
C {lab_pin.sym} 1780 270 0 0 {name=l_MT3_s lab=gnd}
C {lab_pin.sym} 1780 240 0 0 {name=l_MT3_b lab=gnd}
T {sharpening tail} 1790 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 240 0 0 {name=R3P w=1e-6 l=1.9e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 210 0 1 {name=l_R3P_p lab=vcc}
C {lab_pin.sym} 2020 270 0 0 {name=l_R3P_m lab=c_p}
T {280 mV swing, next stage Vbc under 0.3 V} 2050 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 480 0 0 {name=R3N w=1e-6 l=1.9e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 450 0 1 {name=l_R3N_p lab=vcc}
C {lab_pin.sym} 200 510 0 0 {name=l_R3N_m lab=c_n}
T {280 mV swing, next stage Vbc under 0.3 V} 230 520 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 480 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 480 450 0 0 {name=l_Q3_c lab=out_n}
C {lab_pin.sym} 440 480 0 1 {name=l_Q3_b lab=c_p}
C {lab_pin.sym} 480 510 0 0 {name=l_Q3_e lab=e2}
C {lab_pin.sym} 480 480 0 0 {name=l_Q3_bn lab=gnd}
T {output pair} 490 520 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 480 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 740 450 0 0 {name=l_Q4_c lab=out_p}
C {lab_pin.sym} 700 480 0 1 {name=l_Q4_b lab=c_n}
C {lab_pin.sym} 740 510 0 0 {name=l_Q4_e lab=e2}
C {lab_pin.sym} 740 480 0 0 {name=l_Q4_bn lab=gnd}
T {output pair} 750 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 480 0 0 {name=MT2 l=1u w=4u ng=1 m=50 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 450 0 0 {name=l_MT2_d lab=e2}
C {lab_pin.sym} 960 480 0 1 {name=l_MT2_g lab=ib}
C {lab_pin.sym} 1000 510 0 0 {name=l_MT2_s lab=gnd}
C {lab_pin.sym} 1000 480 0 0 {name=l_MT2_b lab=gnd}
T {output tail} 1010 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 480 0 0 {name=R2P w=4e-6 l=1.9e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 450 0 1 {name=l_R2P_p lab=vcc}
C {lab_pin.sym} 1240 510 0 0 {name=l_R2P_m lab=out_p}
T {280 mV swing into 285 fF, Vbc under 0.3 V} 1270 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 480 0 0 {name=R2N w=4e-6 l=1.9e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 450 0 1 {name=l_R2N_p lab=vcc}
C {lab_pin.sym} 1500 510 0 0 {name=l_R2N_m lab=out_n}
T {280 mV swing into 285 fF, Vbc under 0.3 V} 1530 520 0 0 0.2 0.2 {}
