v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCC charge pump: npn sensing pair, 0.9 cross-coupled loads, range clamp, load-current range flags} -200 -260 0 0 0.4 0.4 {}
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
C {lab_pin.sym} 480 30 0 0 {name=l_QF1_e lab=ep}
C {lab_pin.sym} 480 0 0 0 {name=l_QF1_bn lab=gnd}
T {follower, pair bases a Vbe below the clock} 490 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 -30 0 0 {name=l_QF2_c lab=vcc}
C {lab_pin.sym} 700 0 0 1 {name=l_QF2_b lab=ck_n}
C {lab_pin.sym} 740 30 0 0 {name=l_QF2_e lab=en}
C {lab_pin.sym} 740 0 0 0 {name=l_QF2_bn lab=gnd}
T {follower, pair bases a Vbe below the clock} 750 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 0 0 0 {name=MTF1 l=1u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l_MTF1_d lab=fp}
C {lab_pin.sym} 960 0 0 1 {name=l_MTF1_g lab=ib}
C {lab_pin.sym} 1000 30 0 0 {name=l_MTF1_s lab=gnd}
C {lab_pin.sym} 1000 0 0 0 {name=l_MTF1_b lab=gnd}
T {40 uA follower sink} 1010 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 0 0 0 {name=MTF2 l=1u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l_MTF2_d lab=fn}
C {lab_pin.sym} 1220 0 0 1 {name=l_MTF2_g lab=ib}
C {lab_pin.sym} 1260 30 0 0 {name=l_MTF2_s lab=gnd}
C {lab_pin.sym} 1260 0 0 0 {name=l_MTF2_b lab=gnd}
T {40 uA follower sink} 1270 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l_QP1_c lab=pn}
C {lab_pin.sym} 1480 0 0 1 {name=l_QP1_b lab=fp}
C {lab_pin.sym} 1520 30 0 0 {name=l_QP1_e lab=ps}
C {lab_pin.sym} 1520 0 0 0 {name=l_QP1_bn lab=gnd}
T {pump pair, 0.3 V switches it fully} 1530 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 0 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 -30 0 0 {name=l_QP2_c lab=pp}
C {lab_pin.sym} 1740 0 0 1 {name=l_QP2_b lab=fn}
C {lab_pin.sym} 1780 30 0 0 {name=l_QP2_e lab=ps}
C {lab_pin.sym} 1780 0 0 0 {name=l_QP2_bn lab=gnd}
T {pump pair, 0.3 V switches it fully} 1790 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 0 0 0 {name=MTP l=1u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 0 {name=l_MTP_d lab=ps}
C {lab_pin.sym} 2000 0 0 1 {name=l_MTP_g lab=ib}
C {lab_pin.sym} 2040 30 0 0 {name=l_MTP_s lab=gnd}
C {lab_pin.sym} 2040 0 0 0 {name=l_MTP_b lab=gnd}
T {80 uA pump current} 2050 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 240 0 0 {name=MLD1 l=2u w=2.4u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l_MLD1_s lab=vcc}
C {lab_pin.sym} 180 240 0 1 {name=l_MLD1_g lab=pp}
C {lab_pin.sym} 220 270 0 0 {name=l_MLD1_d lab=pp}
C {lab_pin.sym} 220 240 0 0 {name=l_MLD1_b lab=vcc}
T {diode load, 10 units of 2.4u/2u, large against mismatch} 230 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 240 0 0 {name=MLX1 l=2u w=2.4u ng=1 m=9 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 210 0 0 {name=l_MLX1_s lab=vcc}
C {lab_pin.sym} 440 240 0 1 {name=l_MLX1_g lab=pn}
C {lab_pin.sym} 480 270 0 0 {name=l_MLX1_d lab=pp}
C {lab_pin.sym} 480 240 0 0 {name=l_MLX1_b lab=vcc}
T {cross load, 9 units, 0.9 of the diode} 490 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 240 0 0 {name=MLD2 l=2u w=2.4u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 0 {name=l_MLD2_s lab=vcc}
C {lab_pin.sym} 700 240 0 1 {name=l_MLD2_g lab=pn}
C {lab_pin.sym} 740 270 0 0 {name=l_MLD2_d lab=pn}
C {lab_pin.sym} 740 240 0 0 {name=l_MLD2_b lab=vcc}
T {diode load, 10 units of 2.4u/2u, large against mismatch} 750 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 240 0 0 {name=MLX2 l=2u w=2.4u ng=1 m=9 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 210 0 0 {name=l_MLX2_s lab=vcc}
C {lab_pin.sym} 960 240 0 1 {name=l_MLX2_g lab=pp}
C {lab_pin.sym} 1000 270 0 0 {name=l_MLX2_d lab=pn}
C {lab_pin.sym} 1000 240 0 0 {name=l_MLX2_b lab=vcc}
T {cross load, 9 units, 0.9 of the diode} 1010 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 240 0 0 {name=CP1 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 210 0 1 {name=l_CP1_p lab=pp}
C {lab_pin.sym} 1240 270 0 0 {name=l_CP1_m lab=gnd}
T {0.7 pF integrator} 1270 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 240 0 0 {name=CP2 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 210 0 1 {name=l_CP2_p lab=pn}
C {lab_pin.sym} 1500 270 0 0 {name=l_CP2_m lab=gnd}
T {0.7 pF integrator} 1530 280 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 720 480 0 0 {name=MRF l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 0 {name=l_MRF_d lab=rr}
C {lab_pin.sym} 700 480 0 1 {name=l_MRF_g lab=ib}
C {lab_pin.sym} 740 510 0 0 {name=l_MRF_s lab=gnd}
C {lab_pin.sym} 740 480 0 0 {name=l_MRF_b lab=gnd}
T {20 uA into the flag reference} 750 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 480 0 0 {name=MRP l=1u w=1u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 450 0 0 {name=l_MRP_s lab=vdd}
C {lab_pin.sym} 960 480 0 1 {name=l_MRP_g lab=rr}
C {lab_pin.sym} 1000 510 0 0 {name=l_MRP_d lab=rr}
C {lab_pin.sym} 1000 480 0 0 {name=l_MRP_b lab=vdd}
T {20 units, 1 uA each} 1010 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 480 0 0 {name=MRH l=1u w=2.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 450 0 0 {name=l_MRH_s lab=vdd}
C {lab_pin.sym} 1220 480 0 1 {name=l_MRH_g lab=rr}
C {lab_pin.sym} 1260 510 0 0 {name=l_MRH_d lab=ch}
C {lab_pin.sym} 1260 480 0 0 {name=l_MRH_b lab=vdd}
T {2.75 uA, trips ahead of the clamp knee} 1270 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 480 0 0 {name=MRL l=1u w=2.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 450 0 0 {name=l_MRL_s lab=vdd}
C {lab_pin.sym} 1480 480 0 1 {name=l_MRL_g lab=rr}
C {lab_pin.sym} 1520 510 0 0 {name=l_MRL_d lab=cl}
C {lab_pin.sym} 1520 480 0 0 {name=l_MRL_b lab=vdd}
T {2.75 uA, trips ahead of the clamp knee} 1530 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 480 0 0 {name=MFH l=2u w=2.4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 450 0 0 {name=l_MFH_s lab=vcc}
C {lab_pin.sym} 1740 480 0 1 {name=l_MFH_g lab=pp}
C {lab_pin.sym} 1780 510 0 0 {name=l_MFH_d lab=fh}
C {lab_pin.sym} 1780 480 0 0 {name=l_MFH_b lab=vcc}
T {half the pp diode current} 1790 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 480 0 0 {name=MFHD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 450 0 0 {name=l_MFHD_d lab=fh}
C {lab_pin.sym} 2000 480 0 1 {name=l_MFHD_g lab=fh}
C {lab_pin.sym} 2040 510 0 0 {name=l_MFHD_s lab=gnd}
C {lab_pin.sym} 2040 480 0 0 {name=l_MFHD_b lab=gnd}
T {mirror into the 1.2 V side} 2050 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 720 0 0 {name=MFHN l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l_MFHN_d lab=ch}
C {lab_pin.sym} 180 720 0 1 {name=l_MFHN_g lab=fh}
C {lab_pin.sym} 220 750 0 0 {name=l_MFHN_s lab=gnd}
C {lab_pin.sym} 220 720 0 0 {name=l_MFHN_b lab=gnd}
T {mirror into the 1.2 V side} 230 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 720 0 0 {name=MI1H l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 690 0 0 {name=l_MI1H_d lab=rh1}
C {lab_pin.sym} 440 720 0 1 {name=l_MI1H_g lab=ch}
C {lab_pin.sym} 480 750 0 0 {name=l_MI1H_s lab=gnd}
C {lab_pin.sym} 480 720 0 0 {name=l_MI1H_b lab=gnd}
T {inverter} 490 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 720 0 0 {name=MI2H l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 0 {name=l_MI2H_s lab=vdd}
C {lab_pin.sym} 700 720 0 1 {name=l_MI2H_g lab=ch}
C {lab_pin.sym} 740 750 0 0 {name=l_MI2H_d lab=rh1}
C {lab_pin.sym} 740 720 0 0 {name=l_MI2H_b lab=vdd}
T {inverter} 750 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 720 0 0 {name=MI3H l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 690 0 0 {name=l_MI3H_d lab=rng_hi}
C {lab_pin.sym} 960 720 0 1 {name=l_MI3H_g lab=rh1}
C {lab_pin.sym} 1000 750 0 0 {name=l_MI3H_s lab=gnd}
C {lab_pin.sym} 1000 720 0 0 {name=l_MI3H_b lab=gnd}
T {output inverter} 1010 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 720 0 0 {name=MI4H l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 690 0 0 {name=l_MI4H_s lab=vdd}
C {lab_pin.sym} 1220 720 0 1 {name=l_MI4H_g lab=rh1}
C {lab_pin.sym} 1260 750 0 0 {name=l_MI4H_d lab=rng_hi}
C {lab_pin.sym} 1260 720 0 0 {name=l_MI4H_b lab=vdd}
T {output inverter} 1270 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 720 0 0 {name=MFL l=2u w=2.4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 690 0 0 {name=l_MFL_s lab=vcc}
C {lab_pin.sym} 1480 720 0 1 {name=l_MFL_g lab=pn}
C {lab_pin.sym} 1520 750 0 0 {name=l_MFL_d lab=fl}
C {lab_pin.sym} 1520 720 0 0 {name=l_MFL_b lab=vcc}
T {half the pn diode current} 1530 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 720 0 0 {name=MFLD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 690 0 0 {name=l_MFLD_d lab=fl}
C {lab_pin.sym} 1740 720 0 1 {name=l_MFLD_g lab=fl}
C {lab_pin.sym} 1780 750 0 0 {name=l_MFLD_s lab=gnd}
C {lab_pin.sym} 1780 720 0 0 {name=l_MFLD_b lab=gnd}
T {mirror into the 1.2 V side} 1790 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 720 0 0 {name=MFLN l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 690 0 0 {name=l_MFLN_d lab=cl}
C {lab_pin.sym} 2000 720 0 1 {name=l_MFLN_g lab=fl}
C {lab_pin.sym} 2040 750 0 0 {name=l_MFLN_s lab=gnd}
C {lab_pin.sym} 2040 720 0 0 {name=l_MFLN_b lab=gnd}
T {mirror into the 1.2 V side} 2050 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 960 0 0 {name=MI1L l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l_MI1L_d lab=rl1}
C {lab_pin.sym} 180 960 0 1 {name=l_MI1L_g lab=cl}
C {lab_pin.sym} 220 990 0 0 {name=l_MI1L_s lab=gnd}
C {lab_pin.sym} 220 960 0 0 {name=l_MI1L_b lab=gnd}
T {inverter} 230 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 960 0 0 {name=MI2L l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 930 0 0 {name=l_MI2L_s lab=vdd}
C {lab_pin.sym} 440 960 0 1 {name=l_MI2L_g lab=cl}
C {lab_pin.sym} 480 990 0 0 {name=l_MI2L_d lab=rl1}
C {lab_pin.sym} 480 960 0 0 {name=l_MI2L_b lab=vdd}
T {inverter} 490 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 960 0 0 {name=MI3L l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 0 {name=l_MI3L_d lab=rng_lo}
C {lab_pin.sym} 700 960 0 1 {name=l_MI3L_g lab=rl1}
C {lab_pin.sym} 740 990 0 0 {name=l_MI3L_s lab=gnd}
C {lab_pin.sym} 740 960 0 0 {name=l_MI3L_b lab=gnd}
T {output inverter} 750 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 960 0 0 {name=MI4L l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 930 0 0 {name=l_MI4L_s lab=vdd}
C {lab_pin.sym} 960 960 0 1 {name=l_MI4L_g lab=rl1}
C {lab_pin.sym} 1000 990 0 0 {name=l_MI4L_d lab=rng_lo}
C {lab_pin.sym} 1000 960 0 0 {name=l_MI4L_b lab=vdd}
T {output inverter} 1010 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 960 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1240 930 0 1 {name=l_CW1_p lab=pp}
C {lab_pin.sym} 1240 990 0 0 {name=l_CW1_m lab=gnd}
T {wire, integrator node} 1270 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 960 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 930 0 1 {name=l_CW2_p lab=pn}
C {lab_pin.sym} 1500 990 0 0 {name=l_CW2_m lab=gnd}
T {wire, integrator node} 1530 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 1200 0 0 {name=RF1 w=0.5e-6 l=9.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 1170 0 1 {name=l_RF1_p lab=ep}
C {lab_pin.sym} 1760 1230 0 0 {name=l_RF1_m lab=fp}
T {5 k, 0.2 V at 40 uA; narrow, so the base edges stay fast} 1790 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 1200 0 0 {name=RF2 w=0.5e-6 l=9.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 1170 0 1 {name=l_RF2_p lab=en}
C {lab_pin.sym} 2020 1230 0 0 {name=l_RF2_m lab=fn}
T {5 k, 0.2 V at 40 uA; narrow, so the base edges stay fast} 2050 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MCA l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l_MCA_s lab=pp}
C {lab_pin.sym} 180 1200 0 1 {name=l_MCA_g lab=pn}
C {lab_pin.sym} 220 1230 0 0 {name=l_MCA_d lab=pn}
C {lab_pin.sym} 220 1200 0 0 {name=l_MCA_b lab=pp}
T {range clamp, pp to pn; its own well, so no device sees over 0.6 V} 230 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1200 0 0 {name=MCB l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1170 0 0 {name=l_MCB_s lab=pn}
C {lab_pin.sym} 440 1200 0 1 {name=l_MCB_g lab=pp}
C {lab_pin.sym} 480 1230 0 0 {name=l_MCB_d lab=pp}
C {lab_pin.sym} 480 1200 0 0 {name=l_MCB_b lab=pn}
T {range clamp, pn to pp} 490 1240 0 0 0.2 0.2 {}
