v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML quadrature divider} 0 -200 0 0 0.5 0.5 {}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=ck_p}
C {ipin.sym} 120 -120 0 0 {name=p2 lab=ck_n}
C {opin.sym} 240 -120 0 0 {name=p3 lab=i_p}
C {opin.sym} 360 -120 0 0 {name=p4 lab=i_n}
C {opin.sym} 480 -120 0 0 {name=p5 lab=q_p}
C {opin.sym} 600 -120 0 0 {name=p6 lab=q_n}
C {ipin.sym} 720 -120 0 0 {name=p7 lab=ib}
C {iopin.sym} 840 -120 0 0 {name=p8 lab=vcc}
C {iopin.sym} 960 -120 0 0 {name=p9 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M0 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 120 130 0 0 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 120 100 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {20 uA reference} 140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 70 0 0 {name=l5 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 380 100 0 0 {name=l6 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 420 130 0 0 {name=l7 sig_type=std_logic lab=ckf_p}
C {lab_pin.sym} 420 100 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {clock follower} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 70 0 0 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 680 100 0 0 {name=l10 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 720 130 0 0 {name=l11 sig_type=std_logic lab=ckf_n}
C {lab_pin.sym} 720 100 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {clock follower} 740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=M1 l=1u w=10u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l13 sig_type=std_logic lab=ckf_p}
C {lab_pin.sym} 980 100 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 130 0 0 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 100 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {follower sink} 1040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=M2 l=1u w=10u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l17 sig_type=std_logic lab=ckf_n}
C {lab_pin.sym} 1280 100 0 0 {name=l18 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1320 130 0 0 {name=l19 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 100 0 0 {name=l20 sig_type=std_logic lab=gnd}
T {follower sink} 1340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 70 0 0 {name=l21 sig_type=std_logic lab=ms}
C {lab_pin.sym} 1580 100 0 0 {name=l22 sig_type=std_logic lab=ckf_n}
C {lab_pin.sym} 1620 130 0 0 {name=l23 sig_type=std_logic lab=tm}
C {lab_pin.sym} 1620 100 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {master clock, open at ck low} 1640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1920 70 0 0 {name=l25 sig_type=std_logic lab=mh}
C {lab_pin.sym} 1880 100 0 0 {name=l26 sig_type=std_logic lab=ckf_p}
C {lab_pin.sym} 1920 130 0 0 {name=l27 sig_type=std_logic lab=tm}
C {lab_pin.sym} 1920 100 0 0 {name=l28 sig_type=std_logic lab=gnd}
T {master clock, hold} 1940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 100 0 0 {name=M3 l=1u w=10u ng=1 m=30 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 0 {name=l29 sig_type=std_logic lab=tm}
C {lab_pin.sym} 2180 100 0 0 {name=l30 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2220 130 0 0 {name=l31 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2220 100 0 0 {name=l32 sig_type=std_logic lab=gnd}
T {master tail} 2240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 360 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 330 0 0 {name=l33 sig_type=std_logic lab=i_n}
C {lab_pin.sym} 80 360 0 0 {name=l34 sig_type=std_logic lab=q_tap_n}
C {lab_pin.sym} 120 390 0 0 {name=l35 sig_type=std_logic lab=ms}
C {lab_pin.sym} 120 360 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {master input, inverted q} 140 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 360 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 330 0 0 {name=l37 sig_type=std_logic lab=i_p}
C {lab_pin.sym} 380 360 0 0 {name=l38 sig_type=std_logic lab=q_tap_p}
C {lab_pin.sym} 420 390 0 0 {name=l39 sig_type=std_logic lab=ms}
C {lab_pin.sym} 420 360 0 0 {name=l40 sig_type=std_logic lab=gnd}
T {master input, inverted q} 440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 360 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 330 0 0 {name=l41 sig_type=std_logic lab=i_n}
C {lab_pin.sym} 680 360 0 0 {name=l42 sig_type=std_logic lab=i_tap_p}
C {lab_pin.sym} 720 390 0 0 {name=l43 sig_type=std_logic lab=mh}
C {lab_pin.sym} 720 360 0 0 {name=l44 sig_type=std_logic lab=gnd}
T {master hold} 740 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 360 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 330 0 0 {name=l45 sig_type=std_logic lab=i_p}
C {lab_pin.sym} 980 360 0 0 {name=l46 sig_type=std_logic lab=i_tap_n}
C {lab_pin.sym} 1020 390 0 0 {name=l47 sig_type=std_logic lab=mh}
C {lab_pin.sym} 1020 360 0 0 {name=l48 sig_type=std_logic lab=gnd}
T {master hold} 1040 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 360 0 0 {name=R1 w=2e-6 l=2.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 330 0 0 {name=l49 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1300 390 0 0 {name=l50 sig_type=std_logic lab=i_p}
T {240 mV swing, what the mixer inputs are sized for} 1340 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 360 0 0 {name=R2 w=2e-6 l=2.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 330 0 0 {name=l51 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1600 390 0 0 {name=l52 sig_type=std_logic lab=i_n}
T {240 mV swing, what the mixer inputs are sized for} 1640 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 360 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1920 330 0 0 {name=l53 sig_type=std_logic lab=ss}
C {lab_pin.sym} 1880 360 0 0 {name=l54 sig_type=std_logic lab=ckf_p}
C {lab_pin.sym} 1920 390 0 0 {name=l55 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1920 360 0 0 {name=l56 sig_type=std_logic lab=gnd}
T {slave clock, open at ck high} 1940 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2200 360 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 330 0 0 {name=l57 sig_type=std_logic lab=sh}
C {lab_pin.sym} 2180 360 0 0 {name=l58 sig_type=std_logic lab=ckf_n}
C {lab_pin.sym} 2220 390 0 0 {name=l59 sig_type=std_logic lab=ts}
C {lab_pin.sym} 2220 360 0 0 {name=l60 sig_type=std_logic lab=gnd}
T {slave clock, hold} 2240 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 620 0 0 {name=M4 l=1u w=10u ng=1 m=30 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 590 0 0 {name=l61 sig_type=std_logic lab=ts}
C {lab_pin.sym} 80 620 0 0 {name=l62 sig_type=std_logic lab=ib}
C {lab_pin.sym} 120 650 0 0 {name=l63 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 120 620 0 0 {name=l64 sig_type=std_logic lab=gnd}
T {slave tail} 140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 620 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 590 0 0 {name=l65 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 380 620 0 0 {name=l66 sig_type=std_logic lab=i_tap_p}
C {lab_pin.sym} 420 650 0 0 {name=l67 sig_type=std_logic lab=ss}
C {lab_pin.sym} 420 620 0 0 {name=l68 sig_type=std_logic lab=gnd}
T {slave input} 440 660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 620 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 590 0 0 {name=l69 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 680 620 0 0 {name=l70 sig_type=std_logic lab=i_tap_n}
C {lab_pin.sym} 720 650 0 0 {name=l71 sig_type=std_logic lab=ss}
C {lab_pin.sym} 720 620 0 0 {name=l72 sig_type=std_logic lab=gnd}
T {slave input} 740 660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 620 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 590 0 0 {name=l73 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 980 620 0 0 {name=l74 sig_type=std_logic lab=q_tap_p}
C {lab_pin.sym} 1020 650 0 0 {name=l75 sig_type=std_logic lab=sh}
C {lab_pin.sym} 1020 620 0 0 {name=l76 sig_type=std_logic lab=gnd}
T {slave hold} 1040 660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 620 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 590 0 0 {name=l77 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 1280 620 0 0 {name=l78 sig_type=std_logic lab=q_tap_n}
C {lab_pin.sym} 1320 650 0 0 {name=l79 sig_type=std_logic lab=sh}
C {lab_pin.sym} 1320 620 0 0 {name=l80 sig_type=std_logic lab=gnd}
T {slave hold} 1340 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 620 0 0 {name=R3 w=2e-6 l=2.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 590 0 0 {name=l81 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1600 650 0 0 {name=l82 sig_type=std_logic lab=q_p}
T {240 mV swing, what the mixer inputs are sized for} 1640 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 620 0 0 {name=R4 w=2e-6 l=2.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 590 0 0 {name=l83 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1900 650 0 0 {name=l84 sig_type=std_logic lab=q_n}
T {240 mV swing, what the mixer inputs are sized for} 1940 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 620 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2200 590 0 0 {name=l85 sig_type=std_logic lab=ckf_p}
C {lab_pin.sym} 2200 650 0 0 {name=l86 sig_type=std_logic lab=gnd}
T {wire estimate} 2240 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 880 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 850 0 0 {name=l87 sig_type=std_logic lab=ckf_n}
C {lab_pin.sym} 100 910 0 0 {name=l88 sig_type=std_logic lab=gnd}
T {wire estimate} 140 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 880 0 0 {name=R5 w=1e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 400 850 0 0 {name=l89 sig_type=std_logic lab=i_p}
C {lab_pin.sym} 400 910 0 0 {name=l90 sig_type=std_logic lab=i_tap_p}
T {tap shift, 60 uA puts the latch bases 100 mV under the collectors} 440 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 880 0 0 {name=M5 l=1u w=10u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 850 0 0 {name=l91 sig_type=std_logic lab=i_tap_p}
C {lab_pin.sym} 680 880 0 0 {name=l92 sig_type=std_logic lab=ib}
C {lab_pin.sym} 720 910 0 0 {name=l93 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 720 880 0 0 {name=l94 sig_type=std_logic lab=gnd}
T {tap sink, 60 uA} 740 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 880 0 0 {name=R6 w=1e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1000 850 0 0 {name=l95 sig_type=std_logic lab=i_n}
C {lab_pin.sym} 1000 910 0 0 {name=l96 sig_type=std_logic lab=i_tap_n}
T {tap shift, 60 uA puts the latch bases 100 mV under the collectors} 1040 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 880 0 0 {name=M6 l=1u w=10u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 850 0 0 {name=l97 sig_type=std_logic lab=i_tap_n}
C {lab_pin.sym} 1280 880 0 0 {name=l98 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1320 910 0 0 {name=l99 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 880 0 0 {name=l100 sig_type=std_logic lab=gnd}
T {tap sink, 60 uA} 1340 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 880 0 0 {name=R7 w=1e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1600 850 0 0 {name=l101 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 1600 910 0 0 {name=l102 sig_type=std_logic lab=q_tap_p}
T {tap shift, 60 uA puts the latch bases 100 mV under the collectors} 1640 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 880 0 0 {name=M7 l=1u w=10u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 850 0 0 {name=l103 sig_type=std_logic lab=q_tap_p}
C {lab_pin.sym} 1880 880 0 0 {name=l104 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1920 910 0 0 {name=l105 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1920 880 0 0 {name=l106 sig_type=std_logic lab=gnd}
T {tap sink, 60 uA} 1940 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 880 0 0 {name=R8 w=1e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 2200 850 0 0 {name=l107 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 2200 910 0 0 {name=l108 sig_type=std_logic lab=q_tap_n}
T {tap shift, 60 uA puts the latch bases 100 mV under the collectors} 2240 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 880 0 0 {name=M8 l=1u w=10u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 850 0 0 {name=l109 sig_type=std_logic lab=q_tap_n}
C {lab_pin.sym} 2480 880 0 0 {name=l110 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2520 910 0 0 {name=l111 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2520 880 0 0 {name=l112 sig_type=std_logic lab=gnd}
T {tap sink, 60 uA} 2540 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1140 0 0 {name=C3 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 400 1110 0 0 {name=l113 sig_type=std_logic lab=i_tap_p}
C {lab_pin.sym} 400 1170 0 0 {name=l114 sig_type=std_logic lab=gnd}
T {wire estimate} 440 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 1140 0 0 {name=C4 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 1110 0 0 {name=l115 sig_type=std_logic lab=i_tap_n}
C {lab_pin.sym} 700 1170 0 0 {name=l116 sig_type=std_logic lab=gnd}
T {wire estimate} 740 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1140 0 0 {name=C5 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1000 1110 0 0 {name=l117 sig_type=std_logic lab=q_tap_p}
C {lab_pin.sym} 1000 1170 0 0 {name=l118 sig_type=std_logic lab=gnd}
T {wire estimate} 1040 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1140 0 0 {name=C6 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1300 1110 0 0 {name=l119 sig_type=std_logic lab=q_tap_n}
C {lab_pin.sym} 1300 1170 0 0 {name=l120 sig_type=std_logic lab=gnd}
T {wire estimate} 1340 1180 0 0 0.2 0.2 {}
