v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp, loop charge pump} -400 -480 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=up_p}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=up_n}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=pol}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=pol_b}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=turbo}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=turbo_b}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=hold}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=hold_b}
C {opin.sym} -250 -160 0 0 {name=p9 lab=vc_p}
C {opin.sym} -250 -130 0 0 {name=p10 lab=vc_n}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=ib}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=vcc}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M0 l=1u w=2u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=gnd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=gnd}
T {reference, 1 uA a unit} -30 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M1 l=1u w=2u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=ts_pol}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=gnd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=gnd}
T {pol shifter, 5 uA} 230 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M2 l=1u w=2u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=ts_turbo}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=gnd}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=gnd}
T {turbo shifter, 20 uA for fast selectors} 490 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=M3 l=1u w=2u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=ts_hold}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=gnd}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=gnd}
T {hold shifter, 20 uA for fast selectors} 750 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=M4 l=1u w=2u ng=1 m=30 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=tx}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=gnd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=gnd}
T {XOR tail, 30 uA} 1010 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=M5 l=1u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=ga_p}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=gnd}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=gnd}
T {tracking half, 4 uA} 1270 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=M6 l=1u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=ga_n}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=gnd}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=gnd}
T {tracking half, 4 uA} 1530 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 0 0 0 {name=M7 l=1u w=2u ng=1 m=39 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=gb_p}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=gnd}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=gnd}
T {turbo half, 39 uA} 1790 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=M8 l=1u w=2u ng=1 m=39 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l33 lab=gb_n}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 20 250 0 0 {name=l35 lab=gnd}
C {lab_pin.sym} 20 220 0 0 {name=l36 lab=gnd}
T {turbo half, 39 uA} -30 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 220 0 0 {name=M9 l=1u w=2u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l37 lab=vc_p_drop}
C {lab_pin.sym} 240 220 0 0 {name=l38 lab=ib}
C {lab_pin.sym} 280 250 0 0 {name=l39 lab=gnd}
C {lab_pin.sym} 280 220 0 0 {name=l40 lab=gnd}
T {standing sink, 6 uA, drawn through R13} 230 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 220 0 0 {name=M10 l=1u w=2u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l41 lab=vc_n_drop}
C {lab_pin.sym} 500 220 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 540 250 0 0 {name=l43 lab=gnd}
C {lab_pin.sym} 540 220 0 0 {name=l44 lab=gnd}
T {standing sink, 6 uA, drawn through R14} 490 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 220 0 0 {name=M11 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l45 lab=pol_n}
C {lab_pin.sym} 760 220 0 0 {name=l46 lab=pol}
C {lab_pin.sym} 800 250 0 0 {name=l47 lab=ts_pol}
C {lab_pin.sym} 800 220 0 0 {name=l48 lab=gnd}
T {wide, keeps its tail in saturation at 1.14 V} 750 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 220 0 0 {name=M12 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l49 lab=pol_p}
C {lab_pin.sym} 1020 220 0 0 {name=l50 lab=pol_b}
C {lab_pin.sym} 1060 250 0 0 {name=l51 lab=ts_pol}
C {lab_pin.sym} 1060 220 0 0 {name=l52 lab=gnd}
T {wide, keeps its tail in saturation at 1.14 V} 1010 265 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 220 0 0 {name=R1 w=0.5e-6 l=77.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 190 0 0 {name=l53 lab=vcc}
C {lab_pin.sym} 1300 250 0 0 {name=l54 lab=pc_pol}
T {40 kohm, 0.2 V drop} 1270 265 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 220 0 0 {name=R2 w=0.5e-6 l=116.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 190 0 0 {name=l55 lab=pc_pol}
C {lab_pin.sym} 1560 250 0 0 {name=l56 lab=pol_p}
T {60 kohm, 0.3 V swing} 1530 265 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 220 0 0 {name=R3 w=0.5e-6 l=116.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 190 0 0 {name=l57 lab=pc_pol}
C {lab_pin.sym} 1820 250 0 0 {name=l58 lab=pol_n}
T {60 kohm, 0.3 V swing} 1790 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=M13 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l59 lab=turbo_lo}
C {lab_pin.sym} -20 440 0 0 {name=l60 lab=turbo}
C {lab_pin.sym} 20 470 0 0 {name=l61 lab=ts_turbo}
C {lab_pin.sym} 20 440 0 0 {name=l62 lab=gnd}
T {wide, keeps its tail in saturation at 1.14 V} -30 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 440 0 0 {name=M14 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l63 lab=turbo_hi}
C {lab_pin.sym} 240 440 0 0 {name=l64 lab=turbo_b}
C {lab_pin.sym} 280 470 0 0 {name=l65 lab=ts_turbo}
C {lab_pin.sym} 280 440 0 0 {name=l66 lab=gnd}
T {wide, keeps its tail in saturation at 1.14 V} 230 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 440 0 0 {name=R4 w=0.5e-6 l=72.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 410 0 0 {name=l67 lab=vcc}
C {lab_pin.sym} 520 470 0 0 {name=l68 lab=sel_ref}
T {37.5 kohm, 0.75 V drop} 490 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 440 0 0 {name=R5 w=0.5e-6 l=28.9e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 410 0 0 {name=l69 lab=sel_ref}
C {lab_pin.sym} 780 470 0 0 {name=l70 lab=turbo_hi}
T {15 kohm, 0.3 V swing} 750 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 440 0 0 {name=R6 w=0.5e-6 l=28.9e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 410 0 0 {name=l71 lab=sel_ref}
C {lab_pin.sym} 1040 470 0 0 {name=l72 lab=turbo_lo}
T {15 kohm, 0.3 V swing} 1010 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 440 0 0 {name=M15 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 0 {name=l73 lab=hold_lo}
C {lab_pin.sym} 1280 440 0 0 {name=l74 lab=hold}
C {lab_pin.sym} 1320 470 0 0 {name=l75 lab=ts_hold}
C {lab_pin.sym} 1320 440 0 0 {name=l76 lab=gnd}
T {wide, keeps its tail in saturation at 1.14 V} 1270 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 440 0 0 {name=M16 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 0 {name=l77 lab=hold_hi}
C {lab_pin.sym} 1540 440 0 0 {name=l78 lab=hold_b}
C {lab_pin.sym} 1580 470 0 0 {name=l79 lab=ts_hold}
C {lab_pin.sym} 1580 440 0 0 {name=l80 lab=gnd}
T {wide, keeps its tail in saturation at 1.14 V} 1530 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 440 0 0 {name=R7 w=0.5e-6 l=28.9e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 410 0 0 {name=l81 lab=vcc}
C {lab_pin.sym} 1820 470 0 0 {name=l82 lab=pc_hold}
T {15 kohm, 0.3 V drop} 1790 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=R8 w=0.5e-6 l=72.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 630 0 0 {name=l83 lab=pc_hold}
C {lab_pin.sym} 0 690 0 0 {name=l84 lab=hold_hi}
T {37.5 kohm, 0.75 V swing} -30 705 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 660 0 0 {name=R9 w=0.5e-6 l=72.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 630 0 0 {name=l85 lab=pc_hold}
C {lab_pin.sym} 260 690 0 0 {name=l86 lab=hold_lo}
T {37.5 kohm, 0.75 V swing} 230 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 660 0 0 {name=M17 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l87 lab=xa}
C {lab_pin.sym} 500 660 0 0 {name=l88 lab=pol_p}
C {lab_pin.sym} 540 690 0 0 {name=l89 lab=tx}
C {lab_pin.sym} 540 660 0 0 {name=l90 lab=gnd}
T {pol pair} 490 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 660 0 0 {name=M18 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 0 {name=l91 lab=xb}
C {lab_pin.sym} 760 660 0 0 {name=l92 lab=pol_n}
C {lab_pin.sym} 800 690 0 0 {name=l93 lab=tx}
C {lab_pin.sym} 800 660 0 0 {name=l94 lab=gnd}
T {pol pair} 750 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 660 0 0 {name=M19 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l95 lab=xo_p}
C {lab_pin.sym} 1020 660 0 0 {name=l96 lab=up_p}
C {lab_pin.sym} 1060 690 0 0 {name=l97 lab=xa}
C {lab_pin.sym} 1060 660 0 0 {name=l98 lab=gnd}
T {inverting quad half} 1010 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 660 0 0 {name=M20 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l99 lab=xo_n}
C {lab_pin.sym} 1280 660 0 0 {name=l100 lab=up_n}
C {lab_pin.sym} 1320 690 0 0 {name=l101 lab=xa}
C {lab_pin.sym} 1320 660 0 0 {name=l102 lab=gnd}
T {inverting quad half} 1270 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 660 0 0 {name=M21 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 0 {name=l103 lab=xo_n}
C {lab_pin.sym} 1540 660 0 0 {name=l104 lab=up_p}
C {lab_pin.sym} 1580 690 0 0 {name=l105 lab=xb}
C {lab_pin.sym} 1580 660 0 0 {name=l106 lab=gnd}
T {straight quad half} 1530 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 660 0 0 {name=M22 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 630 0 0 {name=l107 lab=xo_p}
C {lab_pin.sym} 1800 660 0 0 {name=l108 lab=up_n}
C {lab_pin.sym} 1840 690 0 0 {name=l109 lab=xb}
C {lab_pin.sym} 1840 660 0 0 {name=l110 lab=gnd}
T {straight quad half} 1790 705 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=R10 w=1e-6 l=51.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 850 0 0 {name=l111 lab=vcc}
C {lab_pin.sym} 0 910 0 0 {name=l112 lab=xc}
T {13.3 kohm, 0.4 V drop so the pump gates sit low} -30 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 880 0 0 {name=R11 w=1e-6 l=38.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 850 0 0 {name=l113 lab=xc}
C {lab_pin.sym} 260 910 0 0 {name=l114 lab=xo_p}
T {10 kohm, 0.3 V swing} 230 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 880 0 0 {name=R12 w=1e-6 l=38.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 850 0 0 {name=l115 lab=xc}
C {lab_pin.sym} 520 910 0 0 {name=l116 lab=xo_n}
T {10 kohm, 0.3 V swing} 490 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 880 0 0 {name=M23 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 850 0 0 {name=l117 lab=vc_n}
C {lab_pin.sym} 760 880 0 0 {name=l118 lab=xo_p}
C {lab_pin.sym} 800 910 0 0 {name=l119 lab=pump}
C {lab_pin.sym} 800 880 0 0 {name=l120 lab=gnd}
T {steers up to 84 uA} 750 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 880 0 0 {name=M24 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 0 {name=l121 lab=vc_p}
C {lab_pin.sym} 1020 880 0 0 {name=l122 lab=xo_n}
C {lab_pin.sym} 1060 910 0 0 {name=l123 lab=pump}
C {lab_pin.sym} 1060 880 0 0 {name=l124 lab=gnd}
T {steers up to 84 uA} 1010 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 880 0 0 {name=M25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 850 0 0 {name=l125 lab=pump}
C {lab_pin.sym} 1280 880 0 0 {name=l126 lab=sel_ref}
C {lab_pin.sym} 1320 910 0 0 {name=l127 lab=ga_p}
C {lab_pin.sym} 1320 880 0 0 {name=l128 lab=gnd}
T {4 uA selector} 1270 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 880 0 0 {name=M26 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 850 0 0 {name=l129 lab=vc_p}
C {lab_pin.sym} 1540 880 0 0 {name=l130 lab=hold_hi}
C {lab_pin.sym} 1580 910 0 0 {name=l131 lab=ga_p}
C {lab_pin.sym} 1580 880 0 0 {name=l132 lab=gnd}
T {4 uA selector} 1530 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 880 0 0 {name=M27 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 850 0 0 {name=l133 lab=pump}
C {lab_pin.sym} 1800 880 0 0 {name=l134 lab=sel_ref}
C {lab_pin.sym} 1840 910 0 0 {name=l135 lab=ga_n}
C {lab_pin.sym} 1840 880 0 0 {name=l136 lab=gnd}
T {4 uA selector} 1790 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=M28 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l137 lab=vc_n}
C {lab_pin.sym} -20 1100 0 0 {name=l138 lab=hold_hi}
C {lab_pin.sym} 20 1130 0 0 {name=l139 lab=ga_n}
C {lab_pin.sym} 20 1100 0 0 {name=l140 lab=gnd}
T {4 uA selector} -30 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1100 0 0 {name=M29 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 0 {name=l141 lab=pump}
C {lab_pin.sym} 240 1100 0 0 {name=l142 lab=turbo_hi}
C {lab_pin.sym} 280 1130 0 0 {name=l143 lab=gb_p}
C {lab_pin.sym} 280 1100 0 0 {name=l144 lab=gnd}
T {39 uA selector} 230 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1100 0 0 {name=M30 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 0 {name=l145 lab=vc_p}
C {lab_pin.sym} 500 1100 0 0 {name=l146 lab=turbo_lo}
C {lab_pin.sym} 540 1130 0 0 {name=l147 lab=gb_p}
C {lab_pin.sym} 540 1100 0 0 {name=l148 lab=gnd}
T {39 uA selector} 490 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1100 0 0 {name=M31 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l149 lab=vc_p}
C {lab_pin.sym} 760 1100 0 0 {name=l150 lab=hold_hi}
C {lab_pin.sym} 800 1130 0 0 {name=l151 lab=gb_p}
C {lab_pin.sym} 800 1100 0 0 {name=l152 lab=gnd}
T {39 uA selector} 750 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1100 0 0 {name=M32 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 0 {name=l153 lab=pump}
C {lab_pin.sym} 1020 1100 0 0 {name=l154 lab=turbo_hi}
C {lab_pin.sym} 1060 1130 0 0 {name=l155 lab=gb_n}
C {lab_pin.sym} 1060 1100 0 0 {name=l156 lab=gnd}
T {39 uA selector} 1010 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1100 0 0 {name=M33 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 0 {name=l157 lab=vc_n}
C {lab_pin.sym} 1280 1100 0 0 {name=l158 lab=turbo_lo}
C {lab_pin.sym} 1320 1130 0 0 {name=l159 lab=gb_n}
C {lab_pin.sym} 1320 1100 0 0 {name=l160 lab=gnd}
T {39 uA selector} 1270 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1100 0 0 {name=M34 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 0 {name=l161 lab=vc_n}
C {lab_pin.sym} 1540 1100 0 0 {name=l162 lab=hold_hi}
C {lab_pin.sym} 1580 1130 0 0 {name=l163 lab=gb_n}
C {lab_pin.sym} 1580 1100 0 0 {name=l164 lab=gnd}
T {39 uA selector} 1530 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1100 0 0 {name=M35 l=2u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1070 0 0 {name=l165 lab=vcc}
C {lab_pin.sym} 1800 1100 0 0 {name=l166 lab=vc_p}
C {lab_pin.sym} 1840 1130 0 0 {name=l167 lab=vc_p}
C {lab_pin.sym} 1840 1100 0 0 {name=l168 lab=vcc}
T {sets vc common mode near vcc - 1 V} 1790 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=M36 l=2u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l169 lab=vcc}
C {lab_pin.sym} -20 1320 0 0 {name=l170 lab=vc_n}
C {lab_pin.sym} 20 1350 0 0 {name=l171 lab=vc_n}
C {lab_pin.sym} 20 1320 0 0 {name=l172 lab=vcc}
T {sets vc common mode near vcc - 1 V} -30 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1320 0 0 {name=M37 l=2u w=28.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1290 0 0 {name=l173 lab=vcc}
C {lab_pin.sym} 240 1320 0 0 {name=l174 lab=vc_n}
C {lab_pin.sym} 280 1350 0 0 {name=l175 lab=vc_p}
C {lab_pin.sym} 280 1320 0 0 {name=l176 lab=vcc}
T {0.96 of the diode, never latches} 230 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1320 0 0 {name=M38 l=2u w=28.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 0 {name=l177 lab=vcc}
C {lab_pin.sym} 500 1320 0 0 {name=l178 lab=vc_p}
C {lab_pin.sym} 540 1350 0 0 {name=l179 lab=vc_n}
C {lab_pin.sym} 540 1320 0 0 {name=l180 lab=vcc}
T {0.96 of the diode, never latches} 490 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1320 0 0 {name=C1 model=cap_cmim w=32e-6 l=32e-6 m=5 spiceprefix=X}
C {lab_pin.sym} 780 1290 0 0 {name=l181 lab=vc_p}
C {lab_pin.sym} 780 1350 0 0 {name=l182 lab=vc_n}
T {7.7 pF, 0.2 mV a bus cycle at 8 uA} 750 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1320 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1040 1290 0 0 {name=l183 lab=vc_p}
C {lab_pin.sym} 1040 1350 0 0 {name=l184 lab=gnd}
T {route to mixers and qbd} 1010 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1320 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 1290 0 0 {name=l185 lab=vc_n}
C {lab_pin.sym} 1300 1350 0 0 {name=l186 lab=gnd}
T {route to mixers and qbd} 1270 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1320 0 0 {name=R13 w=0.5e-6 l=71e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1290 0 0 {name=l187 lab=vc_p}
C {lab_pin.sym} 1560 1350 0 0 {name=l188 lab=vc_p_drop}
T {36.8 kohm, 0.22 V limit offset at 6 uA} 1530 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 1320 0 0 {name=R14 w=0.5e-6 l=71e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1290 0 0 {name=l189 lab=vc_n}
C {lab_pin.sym} 1820 1350 0 0 {name=l190 lab=vc_n_drop}
T {36.8 kohm, 0.22 V limit offset at 6 uA} 1790 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1540 0 0 {name=M39 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l191 lab=vcc}
C {lab_pin.sym} -20 1540 0 0 {name=l192 lab=vc_p_drop}
C {lab_pin.sym} 20 1570 0 0 {name=l193 lab=lim_tail_p}
C {lab_pin.sym} 20 1540 0 0 {name=l194 lab=gnd}
T {limit pair, weak inversion} -30 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1540 0 0 {name=M40 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1510 0 0 {name=l195 lab=lim_p}
C {lab_pin.sym} 240 1540 0 0 {name=l196 lab=vc_n}
C {lab_pin.sym} 280 1570 0 0 {name=l197 lab=lim_tail_p}
C {lab_pin.sym} 280 1540 0 0 {name=l198 lab=gnd}
T {limit pair, weak inversion} 230 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1540 0 0 {name=M41 l=1u w=2u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1510 0 0 {name=l199 lab=lim_tail_p}
C {lab_pin.sym} 500 1540 0 0 {name=l200 lab=ib}
C {lab_pin.sym} 540 1570 0 0 {name=l201 lab=gnd}
C {lab_pin.sym} 540 1540 0 0 {name=l202 lab=gnd}
T {limit tail, 10 uA} 490 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1540 0 0 {name=R15 w=0.5e-6 l=300e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1510 0 0 {name=l203 lab=vcc}
C {lab_pin.sym} 780 1570 0 0 {name=l204 lab=lim_p}
T {148 kohm, 1.5 V swing} 750 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1540 0 0 {name=M42 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1510 0 0 {name=l205 lab=vcc}
C {lab_pin.sym} 1020 1540 0 0 {name=l206 lab=vc_n_drop}
C {lab_pin.sym} 1060 1570 0 0 {name=l207 lab=lim_tail_n}
C {lab_pin.sym} 1060 1540 0 0 {name=l208 lab=gnd}
T {limit pair, weak inversion} 1010 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1540 0 0 {name=M43 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1510 0 0 {name=l209 lab=lim_n}
C {lab_pin.sym} 1280 1540 0 0 {name=l210 lab=vc_p}
C {lab_pin.sym} 1320 1570 0 0 {name=l211 lab=lim_tail_n}
C {lab_pin.sym} 1320 1540 0 0 {name=l212 lab=gnd}
T {limit pair, weak inversion} 1270 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1540 0 0 {name=M44 l=1u w=2u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1510 0 0 {name=l213 lab=lim_tail_n}
C {lab_pin.sym} 1540 1540 0 0 {name=l214 lab=ib}
C {lab_pin.sym} 1580 1570 0 0 {name=l215 lab=gnd}
C {lab_pin.sym} 1580 1540 0 0 {name=l216 lab=gnd}
T {limit tail, 10 uA} 1530 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 1540 0 0 {name=R16 w=0.5e-6 l=300e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1510 0 0 {name=l217 lab=vcc}
C {lab_pin.sym} 1820 1570 0 0 {name=l218 lab=lim_n}
T {148 kohm, 1.5 V swing} 1790 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1760 0 0 {name=M45 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l219 lab=vc_p}
C {lab_pin.sym} -20 1760 0 0 {name=l220 lab=lim_p}
C {lab_pin.sym} 20 1790 0 0 {name=l221 lab=pump}
C {lab_pin.sym} 20 1760 0 0 {name=l222 lab=gnd}
T {as M24, takes the pump at the limit} -30 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1760 0 0 {name=M46 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1730 0 0 {name=l223 lab=vc_n}
C {lab_pin.sym} 240 1760 0 0 {name=l224 lab=lim_n}
C {lab_pin.sym} 280 1790 0 0 {name=l225 lab=pump}
C {lab_pin.sym} 280 1760 0 0 {name=l226 lab=gnd}
T {as M23, takes the pump at the limit} 230 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1760 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 1730 0 0 {name=l227 lab=lim_p}
C {lab_pin.sym} 520 1790 0 0 {name=l228 lab=gnd}
T {route to M45} 490 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 1760 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 780 1730 0 0 {name=l229 lab=lim_n}
C {lab_pin.sym} 780 1790 0 0 {name=l230 lab=gnd}
T {route to M46} 750 1805 0 0 0.2 0.2 {}
