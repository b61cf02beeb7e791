v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCC charge pump} -200 -260 0 0 0.4 0.4 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=ck_p}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=ck_n}
C {opin.sym} -200 -140 0 0 {name=p3 lab=dcc_p}
C {opin.sym} -200 -110 0 0 {name=p4 lab=dcc_n}
C {opin.sym} -200 -80 0 0 {name=p5 lab=rng_hi}
C {opin.sym} -200 -50 0 0 {name=p6 lab=rng_lo}
C {ipin.sym} -200 -20 0 0 {name=p7 lab=ib}
C {iopin.sym} -200 10 0 0 {name=p8 lab=vcc}
C {iopin.sym} -200 40 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 70 0 0 {name=p10 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_MB_d lab=ib}
C {lab_pin.sym} 180 0 0 1 {name=l_MB_g lab=ib}
C {lab_pin.sym} 220 30 0 0 {name=l_MB_s lab=gnd}
C {lab_pin.sym} 220 0 0 0 {name=l_MB_b lab=gnd}
T {20 uA reference diode} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 0 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 -30 0 0 {name=l_QF1_c lab=vcc}
C {lab_pin.sym} 440 0 0 1 {name=l_QF1_b lab=ck_p}
C {lab_pin.sym} 480 30 0 0 {name=l_QF1_e lab=fp}
C {lab_pin.sym} 480 0 0 0 {name=l_QF1_bn lab=gnd}
T {follower, pump gate below vcc} 490 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 -30 0 0 {name=l_QF2_c lab=vcc}
C {lab_pin.sym} 700 0 0 1 {name=l_QF2_b lab=ck_n}
C {lab_pin.sym} 740 30 0 0 {name=l_QF2_e lab=fn}
C {lab_pin.sym} 740 0 0 0 {name=l_QF2_bn lab=gnd}
T {follower, pump gate below vcc} 750 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 0 0 0 {name=MTF1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l_MTF1_d lab=fp}
C {lab_pin.sym} 960 0 0 1 {name=l_MTF1_g lab=ib}
C {lab_pin.sym} 1000 30 0 0 {name=l_MTF1_s lab=gnd}
C {lab_pin.sym} 1000 0 0 0 {name=l_MTF1_b lab=gnd}
T {follower sink} 1010 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 0 0 0 {name=MTF2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l_MTF2_d lab=fn}
C {lab_pin.sym} 1220 0 0 1 {name=l_MTF2_g lab=ib}
C {lab_pin.sym} 1260 30 0 0 {name=l_MTF2_s lab=gnd}
C {lab_pin.sym} 1260 0 0 0 {name=l_MTF2_b lab=gnd}
T {follower sink} 1270 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MP1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l_MP1_d lab=pn}
C {lab_pin.sym} 1480 0 0 1 {name=l_MP1_g lab=fp}
C {lab_pin.sym} 1520 30 0 0 {name=l_MP1_s lab=ps}
C {lab_pin.sym} 1520 0 0 0 {name=l_MP1_b lab=gnd}
T {pump pair} 1530 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 0 0 0 {name=MP2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 0 {name=l_MP2_d lab=pp}
C {lab_pin.sym} 1740 0 0 1 {name=l_MP2_g lab=fn}
C {lab_pin.sym} 1780 30 0 0 {name=l_MP2_s lab=ps}
C {lab_pin.sym} 1780 0 0 0 {name=l_MP2_b lab=gnd}
T {pump pair} 1790 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 0 0 0 {name=MTP l=1u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 0 {name=l_MTP_d lab=ps}
C {lab_pin.sym} 2000 0 0 1 {name=l_MTP_g lab=ib}
C {lab_pin.sym} 2040 30 0 0 {name=l_MTP_s lab=gnd}
C {lab_pin.sym} 2040 0 0 0 {name=l_MTP_b lab=gnd}
T {pump current} 2050 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 240 0 0 {name=MLD1 l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l_MLD1_d lab=pp}
C {lab_pin.sym} 180 240 0 1 {name=l_MLD1_g lab=pp}
C {lab_pin.sym} 220 210 0 0 {name=l_MLD1_s lab=vcc}
C {lab_pin.sym} 220 240 0 0 {name=l_MLD1_b lab=vcc}
T {diode load sets cm} 230 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 240 0 0 {name=MLX1 l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 270 0 0 {name=l_MLX1_d lab=pp}
C {lab_pin.sym} 440 240 0 1 {name=l_MLX1_g lab=pn}
C {lab_pin.sym} 480 210 0 0 {name=l_MLX1_s lab=vcc}
C {lab_pin.sym} 480 240 0 0 {name=l_MLX1_b lab=vcc}
T {cross load cancels diode} 490 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 240 0 0 {name=MLD2 l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 270 0 0 {name=l_MLD2_d lab=pn}
C {lab_pin.sym} 700 240 0 1 {name=l_MLD2_g lab=pn}
C {lab_pin.sym} 740 210 0 0 {name=l_MLD2_s lab=vcc}
C {lab_pin.sym} 740 240 0 0 {name=l_MLD2_b lab=vcc}
T {diode load sets cm} 750 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 240 0 0 {name=MLX2 l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l_MLX2_d lab=pn}
C {lab_pin.sym} 960 240 0 1 {name=l_MLX2_g lab=pp}
C {lab_pin.sym} 1000 210 0 0 {name=l_MLX2_s lab=vcc}
C {lab_pin.sym} 1000 240 0 0 {name=l_MLX2_b lab=vcc}
T {cross load cancels diode} 1010 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 240 0 0 {name=CP1 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 210 0 1 {name=l_CP1_p lab=pp}
C {lab_pin.sym} 1240 270 0 0 {name=l_CP1_m lab=gnd}
T {1 pF integrator} 1270 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 240 0 0 {name=CP2 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 210 0 1 {name=l_CP2_p lab=pn}
C {lab_pin.sym} 1500 270 0 0 {name=l_CP2_m lab=gnd}
T {1 pF integrator} 1530 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1760 240 0 0 {name=RO1 w=1e-6 l=14e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 210 0 1 {name=l_RO1_p lab=pp}
C {lab_pin.sym} 1760 270 0 0 {name=l_RO1_m lab=dcc_p}
T {ripple filter} 1790 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2020 240 0 0 {name=RO2 w=1e-6 l=14e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 210 0 1 {name=l_RO2_p lab=pn}
C {lab_pin.sym} 2020 270 0 0 {name=l_RO2_m lab=dcc_n}
T {ripple filter} 2050 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 480 0 0 {name=CO1 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 450 0 1 {name=l_CO1_p lab=dcc_p}
C {lab_pin.sym} 200 510 0 0 {name=l_CO1_m lab=gnd}
T {ripple filter} 230 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 480 0 0 {name=CO2 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 450 0 1 {name=l_CO2_p lab=dcc_n}
C {lab_pin.sym} 460 510 0 0 {name=l_CO2_m lab=gnd}
T {ripple filter} 490 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 480 0 0 {name=RL1H w=0.5e-6 l=32.02e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 450 0 1 {name=l_RL1H_p lab=pp}
C {lab_pin.sym} 720 510 0 0 {name=l_RL1H_m lab=hh_p}
T {shift plus threshold} 750 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 980 480 0 0 {name=RL2H w=0.5e-6 l=21.88e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 450 0 1 {name=l_RL2H_p lab=pn}
C {lab_pin.sym} 980 510 0 0 {name=l_RL2H_m lab=hh_n}
T {shift to 0.75 V} 1010 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 480 0 0 {name=MS1H l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 450 0 0 {name=l_MS1H_d lab=hh_p}
C {lab_pin.sym} 1220 480 0 1 {name=l_MS1H_g lab=ib}
C {lab_pin.sym} 1260 510 0 0 {name=l_MS1H_s lab=gnd}
C {lab_pin.sym} 1260 480 0 0 {name=l_MS1H_b lab=gnd}
T {10 uA shift sink} 1270 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 480 0 0 {name=MS2H l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 450 0 0 {name=l_MS2H_d lab=hh_n}
C {lab_pin.sym} 1480 480 0 1 {name=l_MS2H_g lab=ib}
C {lab_pin.sym} 1520 510 0 0 {name=l_MS2H_s lab=gnd}
C {lab_pin.sym} 1520 480 0 0 {name=l_MS2H_b lab=gnd}
T {10 uA shift sink} 1530 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 480 0 0 {name=MN1H l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 450 0 0 {name=l_MN1H_d lab=oh_a}
C {lab_pin.sym} 1740 480 0 1 {name=l_MN1H_g lab=hh_n}
C {lab_pin.sym} 1780 510 0 0 {name=l_MN1H_s lab=oth}
C {lab_pin.sym} 1780 480 0 0 {name=l_MN1H_b lab=gnd}
T {comparator pair} 1790 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 480 0 0 {name=MN2H l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 450 0 0 {name=l_MN2H_d lab=oh_b}
C {lab_pin.sym} 2000 480 0 1 {name=l_MN2H_g lab=hh_p}
C {lab_pin.sym} 2040 510 0 0 {name=l_MN2H_s lab=oth}
C {lab_pin.sym} 2040 480 0 0 {name=l_MN2H_b lab=gnd}
T {comparator pair} 2050 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 720 0 0 {name=MP1H l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l_MP1H_d lab=oh_a}
C {lab_pin.sym} 180 720 0 1 {name=l_MP1H_g lab=oh_a}
C {lab_pin.sym} 220 690 0 0 {name=l_MP1H_s lab=vdd}
C {lab_pin.sym} 220 720 0 0 {name=l_MP1H_b lab=vdd}
T {mirror load} 230 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 720 0 0 {name=MP2H l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 750 0 0 {name=l_MP2H_d lab=oh_b}
C {lab_pin.sym} 440 720 0 1 {name=l_MP2H_g lab=oh_a}
C {lab_pin.sym} 480 690 0 0 {name=l_MP2H_s lab=vdd}
C {lab_pin.sym} 480 720 0 0 {name=l_MP2H_b lab=vdd}
T {mirror load} 490 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 720 0 0 {name=MTOH l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 0 {name=l_MTOH_d lab=oth}
C {lab_pin.sym} 700 720 0 1 {name=l_MTOH_g lab=ib}
C {lab_pin.sym} 740 750 0 0 {name=l_MTOH_s lab=gnd}
C {lab_pin.sym} 740 720 0 0 {name=l_MTOH_b lab=gnd}
T {10 uA comparator tail} 750 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 720 0 0 {name=MI1H l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 690 0 0 {name=l_MI1H_d lab=rng_hi}
C {lab_pin.sym} 960 720 0 1 {name=l_MI1H_g lab=oh_b}
C {lab_pin.sym} 1000 750 0 0 {name=l_MI1H_s lab=gnd}
C {lab_pin.sym} 1000 720 0 0 {name=l_MI1H_b lab=gnd}
T {output inverter} 1010 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 720 0 0 {name=MI2H l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 750 0 0 {name=l_MI2H_d lab=rng_hi}
C {lab_pin.sym} 1220 720 0 1 {name=l_MI2H_g lab=oh_b}
C {lab_pin.sym} 1260 690 0 0 {name=l_MI2H_s lab=vdd}
C {lab_pin.sym} 1260 720 0 0 {name=l_MI2H_b lab=vdd}
T {output inverter} 1270 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 720 0 0 {name=RL1L w=0.5e-6 l=32.02e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 690 0 1 {name=l_RL1L_p lab=pn}
C {lab_pin.sym} 1500 750 0 0 {name=l_RL1L_m lab=hl_p}
T {shift plus threshold} 1530 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1760 720 0 0 {name=RL2L w=0.5e-6 l=21.88e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 690 0 1 {name=l_RL2L_p lab=pp}
C {lab_pin.sym} 1760 750 0 0 {name=l_RL2L_m lab=hl_n}
T {shift to 0.75 V} 1790 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 720 0 0 {name=MS1L l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 690 0 0 {name=l_MS1L_d lab=hl_p}
C {lab_pin.sym} 2000 720 0 1 {name=l_MS1L_g lab=ib}
C {lab_pin.sym} 2040 750 0 0 {name=l_MS1L_s lab=gnd}
C {lab_pin.sym} 2040 720 0 0 {name=l_MS1L_b lab=gnd}
T {10 uA shift sink} 2050 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 960 0 0 {name=MS2L l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l_MS2L_d lab=hl_n}
C {lab_pin.sym} 180 960 0 1 {name=l_MS2L_g lab=ib}
C {lab_pin.sym} 220 990 0 0 {name=l_MS2L_s lab=gnd}
C {lab_pin.sym} 220 960 0 0 {name=l_MS2L_b lab=gnd}
T {10 uA shift sink} 230 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 960 0 0 {name=MN1L l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 930 0 0 {name=l_MN1L_d lab=ol_a}
C {lab_pin.sym} 440 960 0 1 {name=l_MN1L_g lab=hl_n}
C {lab_pin.sym} 480 990 0 0 {name=l_MN1L_s lab=otl}
C {lab_pin.sym} 480 960 0 0 {name=l_MN1L_b lab=gnd}
T {comparator pair} 490 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 960 0 0 {name=MN2L l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 0 {name=l_MN2L_d lab=ol_b}
C {lab_pin.sym} 700 960 0 1 {name=l_MN2L_g lab=hl_p}
C {lab_pin.sym} 740 990 0 0 {name=l_MN2L_s lab=otl}
C {lab_pin.sym} 740 960 0 0 {name=l_MN2L_b lab=gnd}
T {comparator pair} 750 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 960 0 0 {name=MP1L l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 990 0 0 {name=l_MP1L_d lab=ol_a}
C {lab_pin.sym} 960 960 0 1 {name=l_MP1L_g lab=ol_a}
C {lab_pin.sym} 1000 930 0 0 {name=l_MP1L_s lab=vdd}
C {lab_pin.sym} 1000 960 0 0 {name=l_MP1L_b lab=vdd}
T {mirror load} 1010 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 960 0 0 {name=MP2L l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 990 0 0 {name=l_MP2L_d lab=ol_b}
C {lab_pin.sym} 1220 960 0 1 {name=l_MP2L_g lab=ol_a}
C {lab_pin.sym} 1260 930 0 0 {name=l_MP2L_s lab=vdd}
C {lab_pin.sym} 1260 960 0 0 {name=l_MP2L_b lab=vdd}
T {mirror load} 1270 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 960 0 0 {name=MTOL l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l_MTOL_d lab=otl}
C {lab_pin.sym} 1480 960 0 1 {name=l_MTOL_g lab=ib}
C {lab_pin.sym} 1520 990 0 0 {name=l_MTOL_s lab=gnd}
C {lab_pin.sym} 1520 960 0 0 {name=l_MTOL_b lab=gnd}
T {10 uA comparator tail} 1530 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 960 0 0 {name=MI1L l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 930 0 0 {name=l_MI1L_d lab=rng_lo}
C {lab_pin.sym} 1740 960 0 1 {name=l_MI1L_g lab=ol_b}
C {lab_pin.sym} 1780 990 0 0 {name=l_MI1L_s lab=gnd}
C {lab_pin.sym} 1780 960 0 0 {name=l_MI1L_b lab=gnd}
T {output inverter} 1790 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 960 0 0 {name=MI2L l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 990 0 0 {name=l_MI2L_d lab=rng_lo}
C {lab_pin.sym} 2000 960 0 1 {name=l_MI2L_g lab=ol_b}
C {lab_pin.sym} 2040 930 0 0 {name=l_MI2L_s lab=vdd}
C {lab_pin.sym} 2040 960 0 0 {name=l_MI2L_b lab=vdd}
T {output inverter} 2050 1000 0 0 0.2 0.2 {}
