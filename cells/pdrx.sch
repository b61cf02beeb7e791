v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdrx, sampling receiver} -400 -480 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=d_p}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=d_n}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=ck_p}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=ck_n}
C {opin.sym} -250 -280 0 0 {name=p5 lab=q_p}
C {opin.sym} -250 -250 0 0 {name=p6 lab=q_n}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=ib}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=vcc}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M0 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=gnd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=gnd}
T {reference, 20 uA} -30 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M1 l=1u w=4u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=tm}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=gnd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=gnd}
T {master tail, 400 uA} 230 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M2 l=1u w=4u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=ts}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=gnd}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=gnd}
T {slave tail, 400 uA} 490 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=M3 l=1u w=4u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=ckf_p}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=gnd}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=gnd}
T {follower sink, 160 uA} 750 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=M4 l=1u w=4u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=ckf_n}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=gnd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=gnd}
T {follower sink, 160 uA} 1010 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vcc}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=ck_p}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=ckf_p}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=gnd}
T {drops ck by one Vbe} 1270 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1560 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=ck_n}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=ckf_n}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=gnd}
T {drops ck by one Vbe} 1530 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1820 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=em_t}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=ckf_n}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=tm}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=gnd}
T {master track switch} 1790 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 220 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 190 0 0 {name=l33 lab=em_h}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=ckf_p}
C {lab_pin.sym} 20 250 0 0 {name=l35 lab=tm}
C {lab_pin.sym} 20 220 0 0 {name=l36 lab=gnd}
T {master hold switch} -30 265 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 220 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 190 0 0 {name=l37 lab=m_n}
C {lab_pin.sym} 240 220 0 0 {name=l38 lab=d_p}
C {lab_pin.sym} 280 250 0 0 {name=l39 lab=em_t}
C {lab_pin.sym} 280 220 0 0 {name=l40 lab=gnd}
T {sampling pair} 230 265 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 220 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 190 0 0 {name=l41 lab=m_p}
C {lab_pin.sym} 500 220 0 0 {name=l42 lab=d_n}
C {lab_pin.sym} 540 250 0 0 {name=l43 lab=em_t}
C {lab_pin.sym} 540 220 0 0 {name=l44 lab=gnd}
T {sampling pair} 490 265 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 220 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 190 0 0 {name=l45 lab=m_n}
C {lab_pin.sym} 760 220 0 0 {name=l46 lab=m_p}
C {lab_pin.sym} 800 250 0 0 {name=l47 lab=em_h}
C {lab_pin.sym} 800 220 0 0 {name=l48 lab=gnd}
T {regeneration pair, bases on m} 750 265 0 0 0.2 0.2 {}
T {(from the taps it kept the last decision)} 750 285 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 220 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 190 0 0 {name=l49 lab=m_p}
C {lab_pin.sym} 1020 220 0 0 {name=l50 lab=m_n}
C {lab_pin.sym} 1060 250 0 0 {name=l51 lab=em_h}
C {lab_pin.sym} 1060 220 0 0 {name=l52 lab=gnd}
T {regeneration pair, bases on m} 1010 265 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 220 0 0 {name=R1 w=2e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 190 0 0 {name=l53 lab=vcc}
C {lab_pin.sym} 1300 250 0 0 {name=l54 lab=m_p}
T {500 ohm, 200 mV keeps Vbc of Q5 low} 1270 265 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 220 0 0 {name=R2 w=2e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 190 0 0 {name=l55 lab=vcc}
C {lab_pin.sym} 1560 250 0 0 {name=l56 lab=m_n}
T {500 ohm, 200 mV keeps Vbc of Q6 low} 1530 265 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1820 220 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 190 0 0 {name=l57 lab=es_t}
C {lab_pin.sym} 1800 220 0 0 {name=l58 lab=ckf_p}
C {lab_pin.sym} 1840 250 0 0 {name=l59 lab=ts}
C {lab_pin.sym} 1840 220 0 0 {name=l60 lab=gnd}
T {slave track switch} 1790 265 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 440 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 410 0 0 {name=l61 lab=es_h}
C {lab_pin.sym} -20 440 0 0 {name=l62 lab=ckf_n}
C {lab_pin.sym} 20 470 0 0 {name=l63 lab=ts}
C {lab_pin.sym} 20 440 0 0 {name=l64 lab=gnd}
T {slave hold switch} -30 485 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 440 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 410 0 0 {name=l65 lab=q_n}
C {lab_pin.sym} 240 440 0 0 {name=l66 lab=m_tap_p}
C {lab_pin.sym} 280 470 0 0 {name=l67 lab=es_t}
C {lab_pin.sym} 280 440 0 0 {name=l68 lab=gnd}
T {slave input pair} 230 485 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 440 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 410 0 0 {name=l69 lab=q_p}
C {lab_pin.sym} 500 440 0 0 {name=l70 lab=m_tap_n}
C {lab_pin.sym} 540 470 0 0 {name=l71 lab=es_t}
C {lab_pin.sym} 540 440 0 0 {name=l72 lab=gnd}
T {slave input pair} 490 485 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 440 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 410 0 0 {name=l73 lab=q_n}
C {lab_pin.sym} 760 440 0 0 {name=l74 lab=q_tap_p}
C {lab_pin.sym} 800 470 0 0 {name=l75 lab=es_h}
C {lab_pin.sym} 800 440 0 0 {name=l76 lab=gnd}
T {regeneration pair} 750 485 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 440 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 410 0 0 {name=l77 lab=q_p}
C {lab_pin.sym} 1020 440 0 0 {name=l78 lab=q_tap_n}
C {lab_pin.sym} 1060 470 0 0 {name=l79 lab=es_h}
C {lab_pin.sym} 1060 440 0 0 {name=l80 lab=gnd}
T {regeneration pair} 1010 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 440 0 0 {name=R3 w=2e-6 l=4.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 410 0 0 {name=l81 lab=vcc}
C {lab_pin.sym} 1300 470 0 0 {name=l82 lab=q_p}
T {600 ohm, 240 mV keeps Vbc low} 1270 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 440 0 0 {name=R4 w=2e-6 l=4.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 410 0 0 {name=l83 lab=vcc}
C {lab_pin.sym} 1560 470 0 0 {name=l84 lab=q_n}
T {600 ohm, 240 mV keeps Vbc low} 1530 485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 440 0 0 {name=C5 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 410 0 0 {name=l85 lab=vcc}
C {lab_pin.sym} 1820 470 0 0 {name=l86 lab=m_p}
T {6 fF, centres the sampling instant on ck} 1790 485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=C6 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l87 lab=vcc}
C {lab_pin.sym} 0 690 0 0 {name=l88 lab=m_n}
T {6 fF, centres the sampling instant on ck} -30 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 660 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 260 630 0 0 {name=l89 lab=ckf_p}
C {lab_pin.sym} 260 690 0 0 {name=l90 lab=gnd}
T {clock route to both latches} 230 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 660 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 630 0 0 {name=l91 lab=ckf_n}
C {lab_pin.sym} 520 690 0 0 {name=l92 lab=gnd}
T {clock route to both latches} 490 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 660 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 780 630 0 0 {name=l93 lab=m_p}
C {lab_pin.sym} 780 690 0 0 {name=l94 lab=gnd}
T {master to slave} 750 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 660 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 630 0 0 {name=l95 lab=m_n}
C {lab_pin.sym} 1040 690 0 0 {name=l96 lab=gnd}
T {master to slave} 1010 705 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=R5 w=1e-6 l=12e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l97 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 0 910 0 0 {name=l98 sig_type=std_logic lab=m_tap_p}
T {tap shift, 20 uA puts the latch bases 65 mV under the collectors} 40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 880 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 0 {name=l99 sig_type=std_logic lab=m_tap_p}
C {lab_pin.sym} 240 880 0 0 {name=l100 sig_type=std_logic lab=ib}
C {lab_pin.sym} 280 910 0 0 {name=l101 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 880 0 0 {name=l102 sig_type=std_logic lab=gnd}
T {tap sink, 20 uA} 300 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 880 0 0 {name=C7 w=8e-6 l=8e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 850 0 0 {name=l103 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 520 910 0 0 {name=l104 sig_type=std_logic lab=m_tap_p}
T {carries the edges past the shift resistor} 560 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 880 0 0 {name=R6 w=1e-6 l=12e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 780 850 0 0 {name=l105 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 780 910 0 0 {name=l106 sig_type=std_logic lab=m_tap_n}
T {tap shift, 20 uA puts the latch bases 65 mV under the collectors} 820 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 880 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 0 {name=l107 sig_type=std_logic lab=m_tap_n}
C {lab_pin.sym} 1020 880 0 0 {name=l108 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 910 0 0 {name=l109 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1060 880 0 0 {name=l110 sig_type=std_logic lab=gnd}
T {tap sink, 20 uA} 1080 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 880 0 0 {name=C8 w=8e-6 l=8e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 850 0 0 {name=l111 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 1300 910 0 0 {name=l112 sig_type=std_logic lab=m_tap_n}
T {carries the edges past the shift resistor} 1340 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 880 0 0 {name=R7 w=1e-6 l=12e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1560 850 0 0 {name=l113 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 1560 910 0 0 {name=l114 sig_type=std_logic lab=q_tap_p}
T {tap shift, 20 uA puts the latch bases 65 mV under the collectors} 1600 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 880 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 850 0 0 {name=l115 sig_type=std_logic lab=q_tap_p}
C {lab_pin.sym} 1800 880 0 0 {name=l116 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1840 910 0 0 {name=l117 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1840 880 0 0 {name=l118 sig_type=std_logic lab=gnd}
T {tap sink, 20 uA} 1860 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 880 0 0 {name=C9 w=8e-6 l=8e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2080 850 0 0 {name=l119 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 2080 910 0 0 {name=l120 sig_type=std_logic lab=q_tap_p}
T {carries the edges past the shift resistor} 2120 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2340 880 0 0 {name=R8 w=1e-6 l=12e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 2340 850 0 0 {name=l121 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 2340 910 0 0 {name=l122 sig_type=std_logic lab=q_tap_n}
T {tap shift, 20 uA puts the latch bases 65 mV under the collectors} 2380 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 880 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 850 0 0 {name=l123 sig_type=std_logic lab=q_tap_n}
C {lab_pin.sym} 2580 880 0 0 {name=l124 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2620 910 0 0 {name=l125 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2620 880 0 0 {name=l126 sig_type=std_logic lab=gnd}
T {tap sink, 20 uA} 2640 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2860 880 0 0 {name=C10 w=8e-6 l=8e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2860 850 0 0 {name=l127 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 2860 910 0 0 {name=l128 sig_type=std_logic lab=q_tap_n}
T {carries the edges past the shift resistor} 2900 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1140 0 0 {name=C11 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 400 1110 0 0 {name=l129 sig_type=std_logic lab=m_tap_p}
C {lab_pin.sym} 400 1170 0 0 {name=l130 sig_type=std_logic lab=gnd}
T {wire estimate} 440 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 1140 0 0 {name=C12 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 1110 0 0 {name=l131 sig_type=std_logic lab=m_tap_n}
C {lab_pin.sym} 700 1170 0 0 {name=l132 sig_type=std_logic lab=gnd}
T {wire estimate} 740 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1140 0 0 {name=C13 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1000 1110 0 0 {name=l133 sig_type=std_logic lab=q_tap_p}
C {lab_pin.sym} 1000 1170 0 0 {name=l134 sig_type=std_logic lab=gnd}
T {wire estimate} 1040 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1140 0 0 {name=C14 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1300 1110 0 0 {name=l135 sig_type=std_logic lab=q_tap_n}
C {lab_pin.sym} 1300 1170 0 0 {name=l136 sig_type=std_logic lab=gnd}
T {wire estimate} 1340 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 1140 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1110 0 0 {name=l137 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 1580 1140 0 0 {name=l138 sig_type=std_logic lab=m_tap_p}
C {lab_pin.sym} 1620 1170 0 0 {name=l139 sig_type=std_logic lab=m_tap_p}
C {lab_pin.sym} 1620 1140 0 0 {name=l140 sig_type=std_logic lab=gnd}
T {neutralizer, Cbc cancels the kick of Q11} 1570 1185 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 1140 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1920 1110 0 0 {name=l141 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1880 1140 0 0 {name=l142 sig_type=std_logic lab=m_tap_n}
C {lab_pin.sym} 1920 1170 0 0 {name=l143 sig_type=std_logic lab=m_tap_n}
C {lab_pin.sym} 1920 1140 0 0 {name=l144 sig_type=std_logic lab=gnd}
T {neutralizer, Cbc cancels the kick of Q12} 1870 1185 0 0 0.2 0.2 {}
