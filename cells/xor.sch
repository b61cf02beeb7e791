v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML Gilbert XOR} 0 -200 0 0 0.5 0.5 {}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=a_p}
C {ipin.sym} 120 -120 0 0 {name=p2 lab=a_n}
C {ipin.sym} 240 -120 0 0 {name=p3 lab=b_p}
C {ipin.sym} 360 -120 0 0 {name=p4 lab=b_n}
C {opin.sym} 480 -120 0 0 {name=p5 lab=out_p}
C {opin.sym} 600 -120 0 0 {name=p6 lab=out_n}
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
C {lab_pin.sym} 380 100 0 0 {name=l6 sig_type=std_logic lab=b_p}
C {lab_pin.sym} 420 130 0 0 {name=l7 sig_type=std_logic lab=bf_p}
C {lab_pin.sym} 420 100 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {b follower} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 70 0 0 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 680 100 0 0 {name=l10 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 720 130 0 0 {name=l11 sig_type=std_logic lab=bf_n}
C {lab_pin.sym} 720 100 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {b follower} 740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=M1 l=1u w=10u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l13 sig_type=std_logic lab=bf_p}
C {lab_pin.sym} 980 100 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 130 0 0 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 100 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {follower sink} 1040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=M2 l=1u w=10u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l17 sig_type=std_logic lab=bf_n}
C {lab_pin.sym} 1280 100 0 0 {name=l18 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1320 130 0 0 {name=l19 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 100 0 0 {name=l20 sig_type=std_logic lab=gnd}
T {follower sink} 1340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 70 0 0 {name=l21 sig_type=std_logic lab=ua}
C {lab_pin.sym} 1580 100 0 0 {name=l22 sig_type=std_logic lab=bf_p}
C {lab_pin.sym} 1620 130 0 0 {name=l23 sig_type=std_logic lab=t}
C {lab_pin.sym} 1620 100 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {b on the lower level} 1640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1920 70 0 0 {name=l25 sig_type=std_logic lab=ub}
C {lab_pin.sym} 1880 100 0 0 {name=l26 sig_type=std_logic lab=bf_n}
C {lab_pin.sym} 1920 130 0 0 {name=l27 sig_type=std_logic lab=t}
C {lab_pin.sym} 1920 100 0 0 {name=l28 sig_type=std_logic lab=gnd}
T {b on the lower level} 1940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 100 0 0 {name=M3 l=1u w=10u ng=1 m=25 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 0 {name=l29 sig_type=std_logic lab=t}
C {lab_pin.sym} 2180 100 0 0 {name=l30 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2220 130 0 0 {name=l31 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2220 100 0 0 {name=l32 sig_type=std_logic lab=gnd}
T {tail} 2240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 360 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 330 0 0 {name=l33 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 80 360 0 0 {name=l34 sig_type=std_logic lab=a_tap_p}
C {lab_pin.sym} 120 390 0 0 {name=l35 sig_type=std_logic lab=ua}
C {lab_pin.sym} 120 360 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {a on the upper level} 140 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 360 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 330 0 0 {name=l37 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 380 360 0 0 {name=l38 sig_type=std_logic lab=a_tap_n}
C {lab_pin.sym} 420 390 0 0 {name=l39 sig_type=std_logic lab=ua}
C {lab_pin.sym} 420 360 0 0 {name=l40 sig_type=std_logic lab=gnd}
T {unit emitter} 440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 360 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 330 0 0 {name=l41 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 680 360 0 0 {name=l42 sig_type=std_logic lab=a_tap_p}
C {lab_pin.sym} 720 390 0 0 {name=l43 sig_type=std_logic lab=ub}
C {lab_pin.sym} 720 360 0 0 {name=l44 sig_type=std_logic lab=gnd}
T {unit emitter} 740 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 360 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 330 0 0 {name=l45 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 980 360 0 0 {name=l46 sig_type=std_logic lab=a_tap_n}
C {lab_pin.sym} 1020 390 0 0 {name=l47 sig_type=std_logic lab=ub}
C {lab_pin.sym} 1020 360 0 0 {name=l48 sig_type=std_logic lab=gnd}
T {unit emitter} 1040 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 360 0 0 {name=R1 w=2e-6 l=4.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 330 0 0 {name=l49 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1300 390 0 0 {name=l50 sig_type=std_logic lab=out_p}
T {300 mV at the tail current} 1340 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 360 0 0 {name=R2 w=2e-6 l=4.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 330 0 0 {name=l51 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1600 390 0 0 {name=l52 sig_type=std_logic lab=out_n}
T {300 mV at the tail current} 1640 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 360 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1900 330 0 0 {name=l53 sig_type=std_logic lab=bf_p}
C {lab_pin.sym} 1900 390 0 0 {name=l54 sig_type=std_logic lab=gnd}
T {wire estimate} 1940 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 360 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2200 330 0 0 {name=l55 sig_type=std_logic lab=bf_n}
C {lab_pin.sym} 2200 390 0 0 {name=l56 sig_type=std_logic lab=gnd}
T {wire estimate} 2240 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 620 0 0 {name=R3 w=1e-6 l=6.5e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 100 590 0 0 {name=l57 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 100 650 0 0 {name=l58 sig_type=std_logic lab=a_tap_p}
T {tap shift, 40 uA puts the upper bases 85 mV under a} 140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 620 0 0 {name=M4 l=1u w=10u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 590 0 0 {name=l59 sig_type=std_logic lab=a_tap_p}
C {lab_pin.sym} 380 620 0 0 {name=l60 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 650 0 0 {name=l61 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 420 620 0 0 {name=l62 sig_type=std_logic lab=gnd}
T {tap sink, 40 uA} 440 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 620 0 0 {name=C3 w=12e-6 l=12e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 700 590 0 0 {name=l63 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 700 650 0 0 {name=l64 sig_type=std_logic lab=a_tap_p}
T {carries the a edges past the shift resistor} 740 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 620 0 0 {name=R4 w=1e-6 l=6.5e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1000 590 0 0 {name=l65 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 1000 650 0 0 {name=l66 sig_type=std_logic lab=a_tap_n}
T {tap shift, 40 uA puts the upper bases 85 mV under a} 1040 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 620 0 0 {name=M5 l=1u w=10u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 590 0 0 {name=l67 sig_type=std_logic lab=a_tap_n}
C {lab_pin.sym} 1280 620 0 0 {name=l68 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1320 650 0 0 {name=l69 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 620 0 0 {name=l70 sig_type=std_logic lab=gnd}
T {tap sink, 40 uA} 1340 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 620 0 0 {name=C4 w=12e-6 l=12e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 590 0 0 {name=l71 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 1600 650 0 0 {name=l72 sig_type=std_logic lab=a_tap_n}
T {carries the a edges past the shift resistor} 1640 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1140 0 0 {name=C5 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 400 1110 0 0 {name=l73 sig_type=std_logic lab=a_tap_p}
C {lab_pin.sym} 400 1170 0 0 {name=l74 sig_type=std_logic lab=gnd}
T {wire estimate} 440 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 1140 0 0 {name=C6 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 1110 0 0 {name=l75 sig_type=std_logic lab=a_tap_n}
C {lab_pin.sym} 700 1170 0 0 {name=l76 sig_type=std_logic lab=gnd}
T {wire estimate} 740 1180 0 0 0.2 0.2 {}
