v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock amplifier} -200 -260 0 0 0.4 0.4 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=in_p}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=in_n}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=dcc_p}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=dcc_n}
C {opin.sym} -200 -80 0 0 {name=p5 lab=out_p}
C {opin.sym} -200 -50 0 0 {name=p6 lab=out_n}
C {opin.sym} -200 -20 0 0 {name=p7 lab=duty_hi}
C {opin.sym} -200 10 0 0 {name=p8 lab=duty_lo}
C {ipin.sym} -200 40 0 0 {name=p9 lab=ib}
C {iopin.sym} -200 70 0 0 {name=p10 lab=vcc}
C {iopin.sym} -200 100 0 0 {name=p11 lab=vdd}
C {iopin.sym} -200 130 0 0 {name=p12 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_MB_d lab=ib}
C {lab_pin.sym} 180 0 0 1 {name=l_MB_g lab=ib}
C {lab_pin.sym} 220 30 0 0 {name=l_MB_s lab=gnd}
C {lab_pin.sym} 220 0 0 0 {name=l_MB_b lab=gnd}
T {20 uA reference diode} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 -30 0 0 {name=l_Q1_c lab=a_n}
C {lab_pin.sym} 440 0 0 1 {name=l_Q1_b lab=in_p}
C {lab_pin.sym} 480 30 0 0 {name=l_Q1_e lab=e1}
C {lab_pin.sym} 480 0 0 0 {name=l_Q1_bn lab=gnd}
T {stage 1 pair} 490 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 -30 0 0 {name=l_Q2_c lab=a_p}
C {lab_pin.sym} 700 0 0 1 {name=l_Q2_b lab=in_n}
C {lab_pin.sym} 740 30 0 0 {name=l_Q2_e lab=e1}
C {lab_pin.sym} 740 0 0 0 {name=l_Q2_bn lab=gnd}
T {stage 1 pair} 750 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 0 0 0 {name=MT1 l=1u w=2u ng=1 m=15 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l_MT1_d lab=e1}
C {lab_pin.sym} 960 0 0 1 {name=l_MT1_g lab=ib}
C {lab_pin.sym} 1000 30 0 0 {name=l_MT1_s lab=gnd}
C {lab_pin.sym} 1000 0 0 0 {name=l_MT1_b lab=gnd}
T {stage 1 tail} 1010 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 0 0 0 {name=R1P w=1e-6 l=2.31e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -30 0 1 {name=l_R1P_p lab=vcc}
C {lab_pin.sym} 1240 30 0 0 {name=l_R1P_m lab=a_p}
T {swing plus dcc offset within 0.3 V} 1270 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R1N w=1e-6 l=2.31e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l_R1N_p lab=vcc}
C {lab_pin.sym} 1500 30 0 0 {name=l_R1N_m lab=a_n}
T {swing plus dcc offset within 0.3 V} 1530 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 0 0 0 {name=CA model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 1 {name=l_CA_p lab=a_p}
C {lab_pin.sym} 1760 30 0 0 {name=l_CA_m lab=a_n}
T {slows node a for dcc range} 1790 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 0 0 0 {name=MD1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 0 {name=l_MD1_d lab=a_p}
C {lab_pin.sym} 2000 0 0 1 {name=l_MD1_g lab=dcc_p}
C {lab_pin.sym} 2040 30 0 0 {name=l_MD1_s lab=sd1}
C {lab_pin.sym} 2040 0 0 0 {name=l_MD1_b lab=gnd}
T {dcc pair} 2050 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 240 0 0 {name=MD2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l_MD2_d lab=a_n}
C {lab_pin.sym} 180 240 0 1 {name=l_MD2_g lab=dcc_n}
C {lab_pin.sym} 220 270 0 0 {name=l_MD2_s lab=sd2}
C {lab_pin.sym} 220 240 0 0 {name=l_MD2_b lab=gnd}
T {dcc pair} 230 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 240 0 0 {name=MTD1 l=1u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 210 0 0 {name=l_MTD1_d lab=sd1}
C {lab_pin.sym} 440 240 0 1 {name=l_MTD1_g lab=ib}
C {lab_pin.sym} 480 270 0 0 {name=l_MTD1_s lab=gnd}
C {lab_pin.sym} 480 240 0 0 {name=l_MTD1_b lab=gnd}
T {dcc tail} 490 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 240 0 0 {name=MTD2 l=1u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 0 {name=l_MTD2_d lab=sd2}
C {lab_pin.sym} 700 240 0 1 {name=l_MTD2_g lab=ib}
C {lab_pin.sym} 740 270 0 0 {name=l_MTD2_s lab=gnd}
C {lab_pin.sym} 740 240 0 0 {name=l_MTD2_b lab=gnd}
T {dcc tail} 750 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 240 0 0 {name=RDEG w=1e-6 l=10.18e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 210 0 1 {name=l_RDEG_p lab=sd1}
C {lab_pin.sym} 980 270 0 0 {name=l_RDEG_m lab=sd2}
T {linear over +-250 mV} 1010 280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 240 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 210 0 0 {name=l_Q3_c lab=out_n}
C {lab_pin.sym} 1220 240 0 1 {name=l_Q3_b lab=a_p}
C {lab_pin.sym} 1260 270 0 0 {name=l_Q3_e lab=e2}
C {lab_pin.sym} 1260 240 0 0 {name=l_Q3_bn lab=gnd}
T {stage 2 pair} 1270 280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 240 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 210 0 0 {name=l_Q4_c lab=out_p}
C {lab_pin.sym} 1480 240 0 1 {name=l_Q4_b lab=a_n}
C {lab_pin.sym} 1520 270 0 0 {name=l_Q4_e lab=e2}
C {lab_pin.sym} 1520 240 0 0 {name=l_Q4_bn lab=gnd}
T {stage 2 pair} 1530 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 240 0 0 {name=MT2 l=1u w=2u ng=1 m=25 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 210 0 0 {name=l_MT2_d lab=e2}
C {lab_pin.sym} 1740 240 0 1 {name=l_MT2_g lab=ib}
C {lab_pin.sym} 1780 270 0 0 {name=l_MT2_s lab=gnd}
C {lab_pin.sym} 1780 240 0 0 {name=l_MT2_b lab=gnd}
T {stage 2 tail} 1790 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 240 0 0 {name=R2P w=1e-6 l=1.85e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 210 0 1 {name=l_R2P_p lab=vcc}
C {lab_pin.sym} 2020 270 0 0 {name=l_R2P_m lab=out_p}
T {275 mV swing, next stage Vbc under 0.3 V} 2050 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 480 0 0 {name=R2N w=1e-6 l=1.85e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 450 0 1 {name=l_R2N_p lab=vcc}
C {lab_pin.sym} 200 510 0 0 {name=l_R2N_m lab=out_n}
T {275 mV swing, next stage Vbc under 0.3 V} 230 520 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 480 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 450 0 0 {name=l_Q5_c lab=s_n}
C {lab_pin.sym} 440 480 0 1 {name=l_Q5_b lab=in_p}
C {lab_pin.sym} 480 510 0 0 {name=l_Q5_e lab=e3}
C {lab_pin.sym} 480 480 0 0 {name=l_Q5_bn lab=gnd}
T {sensor pair, no dcc current} 490 520 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 480 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 450 0 0 {name=l_Q6_c lab=s_p}
C {lab_pin.sym} 700 480 0 1 {name=l_Q6_b lab=in_n}
C {lab_pin.sym} 740 510 0 0 {name=l_Q6_e lab=e3}
C {lab_pin.sym} 740 480 0 0 {name=l_Q6_bn lab=gnd}
T {sensor pair, no dcc current} 750 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 480 0 0 {name=MT3 l=1u w=2u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 450 0 0 {name=l_MT3_d lab=e3}
C {lab_pin.sym} 960 480 0 1 {name=l_MT3_g lab=ib}
C {lab_pin.sym} 1000 510 0 0 {name=l_MT3_s lab=gnd}
C {lab_pin.sym} 1000 480 0 0 {name=l_MT3_b lab=gnd}
T {sensor tail 100 uA} 1010 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 480 0 0 {name=RSP1 w=4e-6 l=29.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 450 0 1 {name=l_RSP1_p lab=vcc}
C {lab_pin.sym} 1240 510 0 0 {name=l_RSP1_m lab=t_p}
T {tap at 0.77 of 0.26 V, so a held input stays under 0.3 V forward} 1270 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 480 0 0 {name=RSP2 w=4e-6 l=8.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 450 0 1 {name=l_RSP2_p lab=t_p}
C {lab_pin.sym} 1500 510 0 0 {name=l_RSP2_m lab=s_p}
T {tap at 0.77 of 0.26 V, so a held input stays under 0.3 V forward} 1530 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 480 0 0 {name=RSN1 w=4e-6 l=29.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 450 0 1 {name=l_RSN1_p lab=vcc}
C {lab_pin.sym} 1760 510 0 0 {name=l_RSN1_m lab=t_n}
T {tap at 0.77 of 0.26 V, so a held input stays under 0.3 V forward} 1790 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 480 0 0 {name=RSN2 w=4e-6 l=8.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 450 0 1 {name=l_RSN2_p lab=t_n}
C {lab_pin.sym} 2020 510 0 0 {name=l_RSN2_m lab=s_n}
T {tap at 0.77 of 0.26 V, so a held input stays under 0.3 V forward} 2050 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 720 0 0 {name=CSP model=cap_cmim w=23.6e-6 l=23.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 690 0 1 {name=l_CSP_p lab=vcc}
C {lab_pin.sym} 200 750 0 0 {name=l_CSP_m lab=s_p}
T {averages at the collector, Vbc under 0.3 V to 60% duty} 230 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 720 0 0 {name=CSN model=cap_cmim w=23.6e-6 l=23.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 690 0 1 {name=l_CSN_p lab=vcc}
C {lab_pin.sym} 460 750 0 0 {name=l_CSN_m lab=s_n}
T {averages at the collector, Vbc under 0.3 V to 60% duty} 490 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 720 0 0 {name=RFSP w=1e-6 l=4e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 690 0 1 {name=l_RFSP_p lab=s_p}
C {lab_pin.sym} 720 750 0 0 {name=l_RFSP_m lab=f_s_p}
T {second pole, no dc current} 750 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 720 0 0 {name=CFSP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=l_CFSP_p lab=vcc}
C {lab_pin.sym} 980 750 0 0 {name=l_CFSP_m lab=f_s_p}
T {second pole, 2 ns with the gate} 1010 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1240 720 0 0 {name=RFSN w=1e-6 l=4e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 690 0 1 {name=l_RFSN_p lab=s_n}
C {lab_pin.sym} 1240 750 0 0 {name=l_RFSN_m lab=f_s_n}
T {second pole, no dc current} 1270 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 720 0 0 {name=CFSN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 690 0 1 {name=l_CFSN_p lab=vcc}
C {lab_pin.sym} 1500 750 0 0 {name=l_CFSN_m lab=f_s_n}
T {second pole, 2 ns with the gate} 1530 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1760 720 0 0 {name=RFTP w=1e-6 l=4e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 690 0 1 {name=l_RFTP_p lab=t_p}
C {lab_pin.sym} 1760 750 0 0 {name=l_RFTP_m lab=f_t_p}
T {second pole, no dc current} 1790 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2020 720 0 0 {name=CFTP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 690 0 1 {name=l_CFTP_p lab=vcc}
C {lab_pin.sym} 2020 750 0 0 {name=l_CFTP_m lab=f_t_p}
T {second pole, 2 ns with the gate} 2050 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 960 0 0 {name=RFTN w=1e-6 l=4e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 930 0 1 {name=l_RFTN_p lab=t_n}
C {lab_pin.sym} 200 990 0 0 {name=l_RFTN_m lab=f_t_n}
T {second pole, no dc current} 230 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 960 0 0 {name=CFTN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 930 0 1 {name=l_CFTN_p lab=vcc}
C {lab_pin.sym} 460 990 0 0 {name=l_CFTN_m lab=f_t_n}
T {second pole, 2 ns with the gate} 490 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 960 0 0 {name=MA1H l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 0 {name=l_MA1H_d lab=p1h_n}
C {lab_pin.sym} 700 960 0 1 {name=l_MA1H_g lab=f_s_p}
C {lab_pin.sym} 740 990 0 0 {name=l_MA1H_s lab=eah}
C {lab_pin.sym} 740 960 0 0 {name=l_MA1H_b lab=gnd}
T {first gain, large for 1.1 mV pair offset} 750 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 960 0 0 {name=MA2H l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 930 0 0 {name=l_MA2H_d lab=p1h_p}
C {lab_pin.sym} 960 960 0 1 {name=l_MA2H_g lab=f_t_n}
C {lab_pin.sym} 1000 990 0 0 {name=l_MA2H_s lab=eah}
C {lab_pin.sym} 1000 960 0 0 {name=l_MA2H_b lab=gnd}
T {first gain, large for 1.1 mV pair offset} 1010 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 960 0 0 {name=MTAH l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 930 0 0 {name=l_MTAH_d lab=eah}
C {lab_pin.sym} 1220 960 0 1 {name=l_MTAH_g lab=ib}
C {lab_pin.sym} 1260 990 0 0 {name=l_MTAH_s lab=gnd}
C {lab_pin.sym} 1260 960 0 0 {name=l_MTAH_b lab=gnd}
T {20 uA tail} 1270 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 960 0 0 {name=RA1H w=1e-6 l=96e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 930 0 1 {name=l_RA1H_p lab=vcc}
C {lab_pin.sym} 1500 990 0 0 {name=l_RA1H_m lab=p1h_p}
T {gain 7, tracks the tail} 1530 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 960 0 0 {name=RA2H w=1e-6 l=96e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 930 0 1 {name=l_RA2H_p lab=vcc}
C {lab_pin.sym} 1760 990 0 0 {name=l_RA2H_m lab=p1h_n}
T {gain 7, tracks the tail} 1790 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 960 0 0 {name=MB1H l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 930 0 0 {name=l_MB1H_d lab=p2h_n}
C {lab_pin.sym} 2000 960 0 1 {name=l_MB1H_g lab=p1h_p}
C {lab_pin.sym} 2040 990 0 0 {name=l_MB1H_s lab=ebh}
C {lab_pin.sym} 2040 960 0 0 {name=l_MB1H_b lab=gnd}
T {second gain} 2050 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=MB2H l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l_MB2H_d lab=p2h_p}
C {lab_pin.sym} 180 1200 0 1 {name=l_MB2H_g lab=p1h_n}
C {lab_pin.sym} 220 1230 0 0 {name=l_MB2H_s lab=ebh}
C {lab_pin.sym} 220 1200 0 0 {name=l_MB2H_b lab=gnd}
T {second gain} 230 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1200 0 0 {name=MTBH l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1170 0 0 {name=l_MTBH_d lab=ebh}
C {lab_pin.sym} 440 1200 0 1 {name=l_MTBH_g lab=ib}
C {lab_pin.sym} 480 1230 0 0 {name=l_MTBH_s lab=gnd}
C {lab_pin.sym} 480 1200 0 0 {name=l_MTBH_b lab=gnd}
T {20 uA tail} 490 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1200 0 0 {name=RB1H w=1e-6 l=58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1170 0 1 {name=l_RB1H_p lab=vcc}
C {lab_pin.sym} 720 1230 0 0 {name=l_RB1H_m lab=p2h_p}
T {0.3 V swing, tracks the tail} 750 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 1200 0 0 {name=RB2H w=1e-6 l=58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 1170 0 1 {name=l_RB2H_p lab=vcc}
C {lab_pin.sym} 980 1230 0 0 {name=l_RB2H_m lab=p2h_n}
T {0.3 V swing, tracks the tail} 1010 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 1200 0 0 {name=RL1H w=0.5e-6 l=128e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 1170 0 1 {name=l_RL1H_p lab=p2h_p}
C {lab_pin.sym} 1240 1230 0 0 {name=l_RL1H_m lab=hh_p}
T {shift of 1.3 V, rppd like the bias reference} 1270 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1200 0 0 {name=RL2H w=0.5e-6 l=128e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1170 0 1 {name=l_RL2H_p lab=p2h_n}
C {lab_pin.sym} 1500 1230 0 0 {name=l_RL2H_m lab=hh_n}
T {shift of 1.3 V, rppd like the bias reference} 1530 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1200 0 0 {name=MS1H l=5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1170 0 0 {name=l_MS1H_d lab=hh_p}
C {lab_pin.sym} 1740 1200 0 1 {name=l_MS1H_g lab=ib}
C {lab_pin.sym} 1780 1230 0 0 {name=l_MS1H_s lab=gnd}
C {lab_pin.sym} 1780 1200 0 0 {name=l_MS1H_b lab=gnd}
T {20 uA shift sink, large to match} 1790 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 1200 0 0 {name=MS2H l=5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 1170 0 0 {name=l_MS2H_d lab=hh_n}
C {lab_pin.sym} 2000 1200 0 1 {name=l_MS2H_g lab=ib}
C {lab_pin.sym} 2040 1230 0 0 {name=l_MS2H_s lab=gnd}
C {lab_pin.sym} 2040 1200 0 0 {name=l_MS2H_b lab=gnd}
T {20 uA shift sink, large to match} 2050 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1440 0 0 {name=MN1H l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1410 0 0 {name=l_MN1H_d lab=oh_a}
C {lab_pin.sym} 180 1440 0 1 {name=l_MN1H_g lab=hh_n}
C {lab_pin.sym} 220 1470 0 0 {name=l_MN1H_s lab=oth}
C {lab_pin.sym} 220 1440 0 0 {name=l_MN1H_b lab=gnd}
T {comparator pair} 230 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1440 0 0 {name=MN2H l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1410 0 0 {name=l_MN2H_d lab=oh_b}
C {lab_pin.sym} 440 1440 0 1 {name=l_MN2H_g lab=hh_p}
C {lab_pin.sym} 480 1470 0 0 {name=l_MN2H_s lab=oth}
C {lab_pin.sym} 480 1440 0 0 {name=l_MN2H_b lab=gnd}
T {comparator pair} 490 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1440 0 0 {name=MP1H l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1470 0 0 {name=l_MP1H_d lab=oh_a}
C {lab_pin.sym} 700 1440 0 1 {name=l_MP1H_g lab=oh_a}
C {lab_pin.sym} 740 1410 0 0 {name=l_MP1H_s lab=vdd}
C {lab_pin.sym} 740 1440 0 0 {name=l_MP1H_b lab=vdd}
T {mirror load} 750 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1440 0 0 {name=MP2H l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 0 {name=l_MP2H_d lab=oh_b}
C {lab_pin.sym} 960 1440 0 1 {name=l_MP2H_g lab=oh_a}
C {lab_pin.sym} 1000 1410 0 0 {name=l_MP2H_s lab=vdd}
C {lab_pin.sym} 1000 1440 0 0 {name=l_MP2H_b lab=vdd}
T {mirror load} 1010 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1440 0 0 {name=MTOH l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1410 0 0 {name=l_MTOH_d lab=oth}
C {lab_pin.sym} 1220 1440 0 1 {name=l_MTOH_g lab=ib}
C {lab_pin.sym} 1260 1470 0 0 {name=l_MTOH_s lab=gnd}
C {lab_pin.sym} 1260 1440 0 0 {name=l_MTOH_b lab=gnd}
T {10 uA comparator tail} 1270 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1440 0 0 {name=MI1H l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1410 0 0 {name=l_MI1H_d lab=duty_hi}
C {lab_pin.sym} 1480 1440 0 1 {name=l_MI1H_g lab=oh_b}
C {lab_pin.sym} 1520 1470 0 0 {name=l_MI1H_s lab=gnd}
C {lab_pin.sym} 1520 1440 0 0 {name=l_MI1H_b lab=gnd}
T {output inverter} 1530 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1440 0 0 {name=MI2H l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1470 0 0 {name=l_MI2H_d lab=duty_hi}
C {lab_pin.sym} 1740 1440 0 1 {name=l_MI2H_g lab=oh_b}
C {lab_pin.sym} 1780 1410 0 0 {name=l_MI2H_s lab=vdd}
C {lab_pin.sym} 1780 1440 0 0 {name=l_MI2H_b lab=vdd}
T {output inverter} 1790 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 1440 0 0 {name=MA1L l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 1410 0 0 {name=l_MA1L_d lab=p1l_n}
C {lab_pin.sym} 2000 1440 0 1 {name=l_MA1L_g lab=f_s_n}
C {lab_pin.sym} 2040 1470 0 0 {name=l_MA1L_s lab=eal}
C {lab_pin.sym} 2040 1440 0 0 {name=l_MA1L_b lab=gnd}
T {first gain, large for 1.1 mV pair offset} 2050 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1680 0 0 {name=MA2L l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1650 0 0 {name=l_MA2L_d lab=p1l_p}
C {lab_pin.sym} 180 1680 0 1 {name=l_MA2L_g lab=f_t_p}
C {lab_pin.sym} 220 1710 0 0 {name=l_MA2L_s lab=eal}
C {lab_pin.sym} 220 1680 0 0 {name=l_MA2L_b lab=gnd}
T {first gain, large for 1.1 mV pair offset} 230 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1680 0 0 {name=MTAL l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1650 0 0 {name=l_MTAL_d lab=eal}
C {lab_pin.sym} 440 1680 0 1 {name=l_MTAL_g lab=ib}
C {lab_pin.sym} 480 1710 0 0 {name=l_MTAL_s lab=gnd}
C {lab_pin.sym} 480 1680 0 0 {name=l_MTAL_b lab=gnd}
T {20 uA tail} 490 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1680 0 0 {name=RA1L w=1e-6 l=96e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1650 0 1 {name=l_RA1L_p lab=vcc}
C {lab_pin.sym} 720 1710 0 0 {name=l_RA1L_m lab=p1l_p}
T {gain 7, tracks the tail} 750 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 1680 0 0 {name=RA2L w=1e-6 l=96e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 1650 0 1 {name=l_RA2L_p lab=vcc}
C {lab_pin.sym} 980 1710 0 0 {name=l_RA2L_m lab=p1l_n}
T {gain 7, tracks the tail} 1010 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1680 0 0 {name=MB1L l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1650 0 0 {name=l_MB1L_d lab=p2l_n}
C {lab_pin.sym} 1220 1680 0 1 {name=l_MB1L_g lab=p1l_p}
C {lab_pin.sym} 1260 1710 0 0 {name=l_MB1L_s lab=ebl}
C {lab_pin.sym} 1260 1680 0 0 {name=l_MB1L_b lab=gnd}
T {second gain} 1270 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1680 0 0 {name=MB2L l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1650 0 0 {name=l_MB2L_d lab=p2l_p}
C {lab_pin.sym} 1480 1680 0 1 {name=l_MB2L_g lab=p1l_n}
C {lab_pin.sym} 1520 1710 0 0 {name=l_MB2L_s lab=ebl}
C {lab_pin.sym} 1520 1680 0 0 {name=l_MB2L_b lab=gnd}
T {second gain} 1530 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1680 0 0 {name=MTBL l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1650 0 0 {name=l_MTBL_d lab=ebl}
C {lab_pin.sym} 1740 1680 0 1 {name=l_MTBL_g lab=ib}
C {lab_pin.sym} 1780 1710 0 0 {name=l_MTBL_s lab=gnd}
C {lab_pin.sym} 1780 1680 0 0 {name=l_MTBL_b lab=gnd}
T {20 uA tail} 1790 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 1680 0 0 {name=RB1L w=1e-6 l=58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 1650 0 1 {name=l_RB1L_p lab=vcc}
C {lab_pin.sym} 2020 1710 0 0 {name=l_RB1L_m lab=p2l_p}
T {0.3 V swing, tracks the tail} 2050 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1920 0 0 {name=RB2L w=1e-6 l=58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1890 0 1 {name=l_RB2L_p lab=vcc}
C {lab_pin.sym} 200 1950 0 0 {name=l_RB2L_m lab=p2l_n}
T {0.3 V swing, tracks the tail} 230 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 1920 0 0 {name=RL1L w=0.5e-6 l=128e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 1890 0 1 {name=l_RL1L_p lab=p2l_p}
C {lab_pin.sym} 460 1950 0 0 {name=l_RL1L_m lab=hl_p}
T {shift of 1.3 V, rppd like the bias reference} 490 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1920 0 0 {name=RL2L w=0.5e-6 l=128e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1890 0 1 {name=l_RL2L_p lab=p2l_n}
C {lab_pin.sym} 720 1950 0 0 {name=l_RL2L_m lab=hl_n}
T {shift of 1.3 V, rppd like the bias reference} 750 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1920 0 0 {name=MS1L l=5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1890 0 0 {name=l_MS1L_d lab=hl_p}
C {lab_pin.sym} 960 1920 0 1 {name=l_MS1L_g lab=ib}
C {lab_pin.sym} 1000 1950 0 0 {name=l_MS1L_s lab=gnd}
C {lab_pin.sym} 1000 1920 0 0 {name=l_MS1L_b lab=gnd}
T {20 uA shift sink, large to match} 1010 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1920 0 0 {name=MS2L l=5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1890 0 0 {name=l_MS2L_d lab=hl_n}
C {lab_pin.sym} 1220 1920 0 1 {name=l_MS2L_g lab=ib}
C {lab_pin.sym} 1260 1950 0 0 {name=l_MS2L_s lab=gnd}
C {lab_pin.sym} 1260 1920 0 0 {name=l_MS2L_b lab=gnd}
T {20 uA shift sink, large to match} 1270 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1920 0 0 {name=MN1L l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1890 0 0 {name=l_MN1L_d lab=ol_a}
C {lab_pin.sym} 1480 1920 0 1 {name=l_MN1L_g lab=hl_n}
C {lab_pin.sym} 1520 1950 0 0 {name=l_MN1L_s lab=otl}
C {lab_pin.sym} 1520 1920 0 0 {name=l_MN1L_b lab=gnd}
T {comparator pair} 1530 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1920 0 0 {name=MN2L l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1890 0 0 {name=l_MN2L_d lab=ol_b}
C {lab_pin.sym} 1740 1920 0 1 {name=l_MN2L_g lab=hl_p}
C {lab_pin.sym} 1780 1950 0 0 {name=l_MN2L_s lab=otl}
C {lab_pin.sym} 1780 1920 0 0 {name=l_MN2L_b lab=gnd}
T {comparator pair} 1790 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1920 0 0 {name=MP1L l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 1950 0 0 {name=l_MP1L_d lab=ol_a}
C {lab_pin.sym} 2000 1920 0 1 {name=l_MP1L_g lab=ol_a}
C {lab_pin.sym} 2040 1890 0 0 {name=l_MP1L_s lab=vdd}
C {lab_pin.sym} 2040 1920 0 0 {name=l_MP1L_b lab=vdd}
T {mirror load} 2050 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2160 0 0 {name=MP2L l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2190 0 0 {name=l_MP2L_d lab=ol_b}
C {lab_pin.sym} 180 2160 0 1 {name=l_MP2L_g lab=ol_a}
C {lab_pin.sym} 220 2130 0 0 {name=l_MP2L_s lab=vdd}
C {lab_pin.sym} 220 2160 0 0 {name=l_MP2L_b lab=vdd}
T {mirror load} 230 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 2160 0 0 {name=MTOL l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2130 0 0 {name=l_MTOL_d lab=otl}
C {lab_pin.sym} 440 2160 0 1 {name=l_MTOL_g lab=ib}
C {lab_pin.sym} 480 2190 0 0 {name=l_MTOL_s lab=gnd}
C {lab_pin.sym} 480 2160 0 0 {name=l_MTOL_b lab=gnd}
T {10 uA comparator tail} 490 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2160 0 0 {name=MI1L l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2130 0 0 {name=l_MI1L_d lab=duty_lo}
C {lab_pin.sym} 700 2160 0 1 {name=l_MI1L_g lab=ol_b}
C {lab_pin.sym} 740 2190 0 0 {name=l_MI1L_s lab=gnd}
C {lab_pin.sym} 740 2160 0 0 {name=l_MI1L_b lab=gnd}
T {output inverter} 750 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 2160 0 0 {name=MI2L l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 2190 0 0 {name=l_MI2L_d lab=duty_lo}
C {lab_pin.sym} 960 2160 0 1 {name=l_MI2L_g lab=ol_b}
C {lab_pin.sym} 1000 2130 0 0 {name=l_MI2L_s lab=vdd}
C {lab_pin.sym} 1000 2160 0 0 {name=l_MI2L_b lab=vdd}
T {output inverter} 1010 2200 0 0 0.2 0.2 {}
