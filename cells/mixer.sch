v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Quadrature phase mixer} 0 -200 0 0 0.5 0.5 {}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=x_p}
C {ipin.sym} 120 -120 0 0 {name=p2 lab=x_n}
C {ipin.sym} 240 -120 0 0 {name=p3 lab=y_p}
C {ipin.sym} 360 -120 0 0 {name=p4 lab=y_n}
C {ipin.sym} 480 -120 0 0 {name=p5 lab=nx}
C {ipin.sym} 600 -120 0 0 {name=p6 lab=nx_b}
C {ipin.sym} 720 -120 0 0 {name=p7 lab=ny}
C {ipin.sym} 840 -120 0 0 {name=p8 lab=ny_b}
C {ipin.sym} 960 -120 0 0 {name=p9 lab=vc_p}
C {ipin.sym} 1080 -120 0 0 {name=p10 lab=vc_n}
C {opin.sym} 1200 -120 0 0 {name=p11 lab=out_p}
C {opin.sym} 1320 -120 0 0 {name=p12 lab=out_n}
C {ipin.sym} 1440 -120 0 0 {name=p13 lab=ib}
C {iopin.sym} 1560 -120 0 0 {name=p14 lab=vcc}
C {iopin.sym} 1680 -120 0 0 {name=p15 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M0 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 120 130 0 0 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 120 100 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {20 uA reference} 140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=R1 w=0.5e-6 l=43.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 0 {name=l5 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 400 130 0 0 {name=l6 sig_type=std_logic lab=cms}
T {drops the sign levels below the upper emitters} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=M1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l7 sig_type=std_logic lab=sx_p}
C {lab_pin.sym} 680 100 0 0 {name=l8 sig_type=std_logic lab=nx}
C {lab_pin.sym} 720 130 0 0 {name=l9 sig_type=std_logic lab=lx}
C {lab_pin.sym} 720 100 0 0 {name=l10 sig_type=std_logic lab=gnd}
T {1.2 V gate, wide for margin} 740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=M2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l11 sig_type=std_logic lab=sx_n}
C {lab_pin.sym} 980 100 0 0 {name=l12 sig_type=std_logic lab=nx_b}
C {lab_pin.sym} 1020 130 0 0 {name=l13 sig_type=std_logic lab=lx}
C {lab_pin.sym} 1020 100 0 0 {name=l14 sig_type=std_logic lab=gnd}
T {1.2 V gate, wide for margin} 1040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=M3 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l15 sig_type=std_logic lab=lx}
C {lab_pin.sym} 1280 100 0 0 {name=l16 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1320 130 0 0 {name=l17 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 100 0 0 {name=l18 sig_type=std_logic lab=gnd}
T {shifter tail} 1340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 100 0 0 {name=R2 w=0.5e-6 l=38.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 70 0 0 {name=l19 sig_type=std_logic lab=cms}
C {lab_pin.sym} 1600 130 0 0 {name=l20 sig_type=std_logic lab=sx_p}
T {sign swing} 1640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 100 0 0 {name=R3 w=0.5e-6 l=38.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 70 0 0 {name=l21 sig_type=std_logic lab=cms}
C {lab_pin.sym} 1900 130 0 0 {name=l22 sig_type=std_logic lab=sx_n}
T {sign swing} 1940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 100 0 0 {name=M4 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 0 {name=l23 sig_type=std_logic lab=sy_p}
C {lab_pin.sym} 2180 100 0 0 {name=l24 sig_type=std_logic lab=ny}
C {lab_pin.sym} 2220 130 0 0 {name=l25 sig_type=std_logic lab=ly}
C {lab_pin.sym} 2220 100 0 0 {name=l26 sig_type=std_logic lab=gnd}
T {1.2 V gate, wide for margin} 2240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 360 0 0 {name=M5 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 0 {name=l27 sig_type=std_logic lab=sy_n}
C {lab_pin.sym} 80 360 0 0 {name=l28 sig_type=std_logic lab=ny_b}
C {lab_pin.sym} 120 390 0 0 {name=l29 sig_type=std_logic lab=ly}
C {lab_pin.sym} 120 360 0 0 {name=l30 sig_type=std_logic lab=gnd}
T {1.2 V gate, wide for margin} 140 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 360 0 0 {name=M6 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l31 sig_type=std_logic lab=ly}
C {lab_pin.sym} 380 360 0 0 {name=l32 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 390 0 0 {name=l33 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 420 360 0 0 {name=l34 sig_type=std_logic lab=gnd}
T {shifter tail} 440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 360 0 0 {name=R4 w=0.5e-6 l=38.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 330 0 0 {name=l35 sig_type=std_logic lab=cms}
C {lab_pin.sym} 700 390 0 0 {name=l36 sig_type=std_logic lab=sy_p}
T {sign swing} 740 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 360 0 0 {name=R5 w=0.5e-6 l=38.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 330 0 0 {name=l37 sig_type=std_logic lab=cms}
C {lab_pin.sym} 1000 390 0 0 {name=l38 sig_type=std_logic lab=sy_n}
T {sign swing} 1040 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 360 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 330 0 0 {name=l39 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1280 360 0 0 {name=l40 sig_type=std_logic lab=sx_p}
C {lab_pin.sym} 1320 390 0 0 {name=l41 sig_type=std_logic lab=tx}
C {lab_pin.sym} 1320 360 0 0 {name=l42 sig_type=std_logic lab=gnd}
T {sign pass} 1340 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 360 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 330 0 0 {name=l43 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1580 360 0 0 {name=l44 sig_type=std_logic lab=sx_n}
C {lab_pin.sym} 1620 390 0 0 {name=l45 sig_type=std_logic lab=tx}
C {lab_pin.sym} 1620 360 0 0 {name=l46 sig_type=std_logic lab=gnd}
T {sign swap} 1640 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 360 0 0 {name=M7 l=1u w=10u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 330 0 0 {name=l47 sig_type=std_logic lab=tx}
C {lab_pin.sym} 1880 360 0 0 {name=l48 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1920 390 0 0 {name=l49 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1920 360 0 0 {name=l50 sig_type=std_logic lab=gnd}
T {commutator tail} 1940 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2200 360 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 330 0 0 {name=l51 sig_type=std_logic lab=cx_n}
C {lab_pin.sym} 2180 360 0 0 {name=l52 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 2220 390 0 0 {name=l53 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2220 360 0 0 {name=l54 sig_type=std_logic lab=gnd}
T {unit emitter, 0.2 mA} 2240 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 620 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 590 0 0 {name=l55 sig_type=std_logic lab=cx_p}
C {lab_pin.sym} 80 620 0 0 {name=l56 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 120 650 0 0 {name=l57 sig_type=std_logic lab=xa}
C {lab_pin.sym} 120 620 0 0 {name=l58 sig_type=std_logic lab=gnd}
T {unit emitter, 0.2 mA} 140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 620 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 590 0 0 {name=l59 sig_type=std_logic lab=cx_p}
C {lab_pin.sym} 380 620 0 0 {name=l60 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 420 650 0 0 {name=l61 sig_type=std_logic lab=xb}
C {lab_pin.sym} 420 620 0 0 {name=l62 sig_type=std_logic lab=gnd}
T {crossed, unit emitter} 440 660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 620 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 590 0 0 {name=l63 sig_type=std_logic lab=cx_n}
C {lab_pin.sym} 680 620 0 0 {name=l64 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 720 650 0 0 {name=l65 sig_type=std_logic lab=xb}
C {lab_pin.sym} 720 620 0 0 {name=l66 sig_type=std_logic lab=gnd}
T {crossed, unit emitter} 740 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 620 0 0 {name=R6 w=2e-6 l=4.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 590 0 0 {name=l67 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1000 650 0 0 {name=l68 sig_type=std_logic lab=cx_p}
T {260 mV swing, next base-collector under 0.3 V} 1040 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 620 0 0 {name=R7 w=2e-6 l=4.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 590 0 0 {name=l69 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1300 650 0 0 {name=l70 sig_type=std_logic lab=cx_n}
T {260 mV swing, next base-collector under 0.3 V} 1340 660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 620 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 590 0 0 {name=l71 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1580 620 0 0 {name=l72 sig_type=std_logic lab=sy_p}
C {lab_pin.sym} 1620 650 0 0 {name=l73 sig_type=std_logic lab=ty}
C {lab_pin.sym} 1620 620 0 0 {name=l74 sig_type=std_logic lab=gnd}
T {sign pass} 1640 660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 620 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1920 590 0 0 {name=l75 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1880 620 0 0 {name=l76 sig_type=std_logic lab=sy_n}
C {lab_pin.sym} 1920 650 0 0 {name=l77 sig_type=std_logic lab=ty}
C {lab_pin.sym} 1920 620 0 0 {name=l78 sig_type=std_logic lab=gnd}
T {sign swap} 1940 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 620 0 0 {name=M8 l=1u w=10u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 590 0 0 {name=l79 sig_type=std_logic lab=ty}
C {lab_pin.sym} 2180 620 0 0 {name=l80 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2220 650 0 0 {name=l81 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2220 620 0 0 {name=l82 sig_type=std_logic lab=gnd}
T {commutator tail} 2240 660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 880 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 850 0 0 {name=l83 sig_type=std_logic lab=cy_n}
C {lab_pin.sym} 80 880 0 0 {name=l84 sig_type=std_logic lab=y_p}
C {lab_pin.sym} 120 910 0 0 {name=l85 sig_type=std_logic lab=ya}
C {lab_pin.sym} 120 880 0 0 {name=l86 sig_type=std_logic lab=gnd}
T {unit emitter, 0.2 mA} 140 920 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 880 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 850 0 0 {name=l87 sig_type=std_logic lab=cy_p}
C {lab_pin.sym} 380 880 0 0 {name=l88 sig_type=std_logic lab=y_n}
C {lab_pin.sym} 420 910 0 0 {name=l89 sig_type=std_logic lab=ya}
C {lab_pin.sym} 420 880 0 0 {name=l90 sig_type=std_logic lab=gnd}
T {unit emitter, 0.2 mA} 440 920 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 880 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 850 0 0 {name=l91 sig_type=std_logic lab=cy_p}
C {lab_pin.sym} 680 880 0 0 {name=l92 sig_type=std_logic lab=y_p}
C {lab_pin.sym} 720 910 0 0 {name=l93 sig_type=std_logic lab=yb}
C {lab_pin.sym} 720 880 0 0 {name=l94 sig_type=std_logic lab=gnd}
T {crossed, unit emitter} 740 920 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 880 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 850 0 0 {name=l95 sig_type=std_logic lab=cy_n}
C {lab_pin.sym} 980 880 0 0 {name=l96 sig_type=std_logic lab=y_n}
C {lab_pin.sym} 1020 910 0 0 {name=l97 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1020 880 0 0 {name=l98 sig_type=std_logic lab=gnd}
T {crossed, unit emitter} 1040 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 880 0 0 {name=R8 w=2e-6 l=4.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 850 0 0 {name=l99 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1300 910 0 0 {name=l100 sig_type=std_logic lab=cy_p}
T {260 mV swing, next base-collector under 0.3 V} 1340 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 880 0 0 {name=R9 w=2e-6 l=4.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 850 0 0 {name=l101 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1600 910 0 0 {name=l102 sig_type=std_logic lab=cy_n}
T {260 mV swing, next base-collector under 0.3 V} 1640 920 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 880 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1920 850 0 0 {name=l103 sig_type=std_logic lab=ey}
C {lab_pin.sym} 1880 880 0 0 {name=l104 sig_type=std_logic lab=vc_p}
C {lab_pin.sym} 1920 910 0 0 {name=l105 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1920 880 0 0 {name=l106 sig_type=std_logic lab=gnd}
T {undegenerated, w follows tanh} 1940 920 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2200 880 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 850 0 0 {name=l107 sig_type=std_logic lab=ex}
C {lab_pin.sym} 2180 880 0 0 {name=l108 sig_type=std_logic lab=vc_n}
C {lab_pin.sym} 2220 910 0 0 {name=l109 sig_type=std_logic lab=tc}
C {lab_pin.sym} 2220 880 0 0 {name=l110 sig_type=std_logic lab=gnd}
T {undegenerated, w follows tanh} 2240 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1140 0 0 {name=M9 l=1u w=10u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1110 0 0 {name=l111 sig_type=std_logic lab=tc}
C {lab_pin.sym} 80 1140 0 0 {name=l112 sig_type=std_logic lab=ib}
C {lab_pin.sym} 120 1170 0 0 {name=l113 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 120 1140 0 0 {name=l114 sig_type=std_logic lab=gnd}
T {core tail} 140 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1140 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1110 0 0 {name=l115 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 380 1140 0 0 {name=l116 sig_type=std_logic lab=cx_p}
C {lab_pin.sym} 420 1170 0 0 {name=l117 sig_type=std_logic lab=ex}
C {lab_pin.sym} 420 1140 0 0 {name=l118 sig_type=std_logic lab=gnd}
T {slot X} 440 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 1140 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 1110 0 0 {name=l119 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 680 1140 0 0 {name=l120 sig_type=std_logic lab=cx_n}
C {lab_pin.sym} 720 1170 0 0 {name=l121 sig_type=std_logic lab=ex}
C {lab_pin.sym} 720 1140 0 0 {name=l122 sig_type=std_logic lab=gnd}
T {slot X} 740 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 1140 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1110 0 0 {name=l123 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 980 1140 0 0 {name=l124 sig_type=std_logic lab=cy_p}
C {lab_pin.sym} 1020 1170 0 0 {name=l125 sig_type=std_logic lab=ey}
C {lab_pin.sym} 1020 1140 0 0 {name=l126 sig_type=std_logic lab=gnd}
T {slot Y} 1040 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 1140 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 1110 0 0 {name=l127 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1280 1140 0 0 {name=l128 sig_type=std_logic lab=cy_n}
C {lab_pin.sym} 1320 1170 0 0 {name=l129 sig_type=std_logic lab=ey}
C {lab_pin.sym} 1320 1140 0 0 {name=l130 sig_type=std_logic lab=gnd}
T {slot Y} 1340 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1140 0 0 {name=R10 w=2e-6 l=4.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1110 0 0 {name=l131 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1600 1170 0 0 {name=l132 sig_type=std_logic lab=out_p}
T {260 mV at full weight, Vbc under 0.3 V} 1640 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 1140 0 0 {name=R11 w=2e-6 l=4.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 1110 0 0 {name=l133 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1900 1170 0 0 {name=l134 sig_type=std_logic lab=out_n}
T {260 mV at full weight, Vbc under 0.3 V} 1940 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 1140 0 0 {name=C1 model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1110 0 0 {name=l135 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2200 1170 0 0 {name=l136 sig_type=std_logic lab=vcc}
T {slows the sum so the slots interpolate} 2240 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1400 0 0 {name=C2 model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1370 0 0 {name=l137 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 100 1430 0 0 {name=l138 sig_type=std_logic lab=vcc}
T {slows the sum so the slots interpolate} 140 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1400 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1370 0 0 {name=l139 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 380 1400 0 0 {name=l140 sig_type=std_logic lab=cx_p}
C {lab_pin.sym} 420 1430 0 0 {name=l141 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 420 1400 0 0 {name=l142 sig_type=std_logic lab=gnd}
T {crossed on Q15, Cbc and Cbe outweigh its Cbc} 440 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 1400 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 1370 0 0 {name=l143 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 680 1400 0 0 {name=l144 sig_type=std_logic lab=cx_n}
C {lab_pin.sym} 720 1430 0 0 {name=l145 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 720 1400 0 0 {name=l146 sig_type=std_logic lab=gnd}
T {crossed on Q16, Cbc and Cbe outweigh its Cbc} 740 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 1400 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1370 0 0 {name=l147 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 980 1400 0 0 {name=l148 sig_type=std_logic lab=cy_p}
C {lab_pin.sym} 1020 1430 0 0 {name=l149 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1020 1400 0 0 {name=l150 sig_type=std_logic lab=gnd}
T {crossed on Q17, Cbc and Cbe outweigh its Cbc} 1040 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 1400 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 1370 0 0 {name=l151 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1280 1400 0 0 {name=l152 sig_type=std_logic lab=cy_n}
C {lab_pin.sym} 1320 1430 0 0 {name=l153 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1320 1400 0 0 {name=l154 sig_type=std_logic lab=gnd}
T {crossed on Q18, Cbc and Cbe outweigh its Cbc} 1340 1440 0 0 0.2 0.2 {}
