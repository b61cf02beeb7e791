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
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ibl}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=gnd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=gnd}
T {pol shifter, 5 uA} 230 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M2 l=1u w=2u ng=1 m=40 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=ts_turbo}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ibl}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=gnd}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=gnd}
T {turbo shifter, 40 uA for fast selectors} 490 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=M3 l=1u w=2u ng=1 m=40 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=ts_hold}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ibl}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=gnd}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=gnd}
T {hold shifter, 40 uA for fast selectors} 750 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=M4 l=1u w=2u ng=1 m=30 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=tx}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=ibl}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=gnd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=gnd}
T {XOR tail, 30 uA} 1010 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=M100 l=1u w=2u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l391 lab=ibl}
C {lab_pin.sym} 1280 0 0 0 {name=l392 lab=ibl}
C {lab_pin.sym} 1320 30 0 0 {name=l393 lab=gnd}
C {lab_pin.sym} 1320 0 0 0 {name=l394 lab=gnd}
T {mirror line, 20 units for 1 uA a unit, because the feed sits 0.9 V lower than M52} 1270 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=M101 l=2u w=8u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l395 lab=vcc}
C {lab_pin.sym} 1540 0 0 0 {name=l396 lab=sd_g}
C {lab_pin.sym} 1580 30 0 0 {name=l397 lab=ibl}
C {lab_pin.sym} 1580 0 0 0 {name=l398 lab=vcc}
T {mirror line feed, 18 uA} 1530 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 0 0 0 {name=M49 l=2u w=8u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=vcc}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=sd_g}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=gl}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=vcc}
T {turbo line feed, 18 uA} 1790 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=M50 l=1u w=4u ng=1 m=18 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l33 lab=gl}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=gl}
C {lab_pin.sym} 20 250 0 0 {name=l35 lab=gnd}
C {lab_pin.sym} 20 220 0 0 {name=l36 lab=gnd}
T {turbo line, own gate line against hold kicks, wide for headroom} -30 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 220 0 0 {name=M51 l=1u w=2u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l37 lab=sd_g}
C {lab_pin.sym} 240 220 0 0 {name=l38 lab=ib}
C {lab_pin.sym} 280 250 0 0 {name=l39 lab=gnd}
C {lab_pin.sym} 280 220 0 0 {name=l40 lab=gnd}
T {long-device line reference, 12 uA} 230 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 220 0 0 {name=M52 l=2u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l41 lab=vcc}
C {lab_pin.sym} 500 220 0 0 {name=l42 lab=sd_g}
C {lab_pin.sym} 540 250 0 0 {name=l43 lab=sd_g}
C {lab_pin.sym} 540 220 0 0 {name=l44 lab=vcc}
T {long-device line mirror} 490 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 220 0 0 {name=M53 l=2u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l45 lab=vcc}
C {lab_pin.sym} 760 220 0 0 {name=l46 lab=sd_g}
C {lab_pin.sym} 800 250 0 0 {name=l47 lab=sd}
C {lab_pin.sym} 800 220 0 0 {name=l48 lab=vcc}
T {long-device line mirror} 750 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 220 0 0 {name=M54 l=8u w=2u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l49 lab=sd}
C {lab_pin.sym} 1020 220 0 0 {name=l50 lab=sd}
C {lab_pin.sym} 1060 250 0 0 {name=l51 lab=gnd}
C {lab_pin.sym} 1060 220 0 0 {name=l52 lab=gnd}
T {long devices, 1 uA a unit, for matched sinks} 1010 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 220 0 0 {name=M5 l=8u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=l53 lab=ga_p}
C {lab_pin.sym} 1280 220 0 0 {name=l54 lab=sd}
C {lab_pin.sym} 1320 250 0 0 {name=l55 lab=gnd}
C {lab_pin.sym} 1320 220 0 0 {name=l56 lab=gnd}
T {tracking half, 4 uA, long for matching} 1270 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 220 0 0 {name=M6 l=8u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 0 {name=l57 lab=ga_n}
C {lab_pin.sym} 1540 220 0 0 {name=l58 lab=sd}
C {lab_pin.sym} 1580 250 0 0 {name=l59 lab=gnd}
C {lab_pin.sym} 1580 220 0 0 {name=l60 lab=gnd}
T {tracking half, 4 uA, long for matching} 1530 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 220 0 0 {name=M7 l=1u w=4u ng=1 m=132 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 190 0 0 {name=l61 lab=gb_p}
C {lab_pin.sym} 1800 220 0 0 {name=l62 lab=gl}
C {lab_pin.sym} 1840 250 0 0 {name=l63 lab=gnd}
C {lab_pin.sym} 1840 220 0 0 {name=l64 lab=gnd}
T {turbo half, 132 uA for 10 mV/ns at ss_hot} 1790 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=M8 l=1u w=4u ng=1 m=132 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l65 lab=gb_n}
C {lab_pin.sym} -20 440 0 0 {name=l66 lab=gl}
C {lab_pin.sym} 20 470 0 0 {name=l67 lab=gnd}
C {lab_pin.sym} 20 440 0 0 {name=l68 lab=gnd}
T {turbo half, 132 uA for 10 mV/ns at ss_hot} -30 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 440 0 0 {name=M9 l=8u w=2u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l69 lab=vc_p_drop}
C {lab_pin.sym} 240 440 0 0 {name=l70 lab=sd}
C {lab_pin.sym} 280 470 0 0 {name=l71 lab=gnd}
C {lab_pin.sym} 280 440 0 0 {name=l72 lab=gnd}
T {standing sink, 6 uA, drawn through R13} 230 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 440 0 0 {name=M10 l=8u w=2u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l73 lab=vc_n_drop}
C {lab_pin.sym} 500 440 0 0 {name=l74 lab=sd}
C {lab_pin.sym} 540 470 0 0 {name=l75 lab=gnd}
C {lab_pin.sym} 540 440 0 0 {name=l76 lab=gnd}
T {standing sink, 6 uA, drawn through R14} 490 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 440 0 0 {name=M11 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l77 lab=pol_n}
C {lab_pin.sym} 760 440 0 0 {name=l78 lab=pol}
C {lab_pin.sym} 800 470 0 0 {name=l79 lab=ts_pol}
C {lab_pin.sym} 800 440 0 0 {name=l80 lab=gnd}
T {wide, keeps its tail in saturation at 1.14 V} 750 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 440 0 0 {name=M12 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l81 lab=pol_p}
C {lab_pin.sym} 1020 440 0 0 {name=l82 lab=pol_b}
C {lab_pin.sym} 1060 470 0 0 {name=l83 lab=ts_pol}
C {lab_pin.sym} 1060 440 0 0 {name=l84 lab=gnd}
T {wide, keeps its tail in saturation at 1.14 V} 1010 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 440 0 0 {name=R1 w=0.5e-6 l=77.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 410 0 0 {name=l85 lab=vcc}
C {lab_pin.sym} 1300 470 0 0 {name=l86 lab=pc_pol}
T {40 kohm, 0.2 V drop} 1270 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 440 0 0 {name=R2 w=0.5e-6 l=116.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 410 0 0 {name=l87 lab=pc_pol}
C {lab_pin.sym} 1560 470 0 0 {name=l88 lab=pol_p}
T {60 kohm, 0.3 V swing} 1530 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 440 0 0 {name=R3 w=0.5e-6 l=116.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 410 0 0 {name=l89 lab=pc_pol}
C {lab_pin.sym} 1820 470 0 0 {name=l90 lab=pol_n}
T {60 kohm, 0.3 V swing} 1790 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=M13 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l91 lab=turbo_lo}
C {lab_pin.sym} -20 660 0 0 {name=l92 lab=turbo}
C {lab_pin.sym} 20 690 0 0 {name=l93 lab=tt_on}
C {lab_pin.sym} 20 660 0 0 {name=l94 lab=gnd}
T {turbo and not hold lowers turbo_lo} -30 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 660 0 0 {name=M14 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l95 lab=turbo_hi}
C {lab_pin.sym} 240 660 0 0 {name=l96 lab=turbo_b}
C {lab_pin.sym} 280 690 0 0 {name=l97 lab=ts_turbo}
C {lab_pin.sym} 280 660 0 0 {name=l98 lab=gnd}
T {not turbo lowers turbo_hi} 230 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 660 0 0 {name=M89 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l99 lab=tt_on}
C {lab_pin.sym} 500 660 0 0 {name=l100 lab=hold_b}
C {lab_pin.sym} 540 690 0 0 {name=l101 lab=ts_turbo}
C {lab_pin.sym} 540 660 0 0 {name=l102 lab=gnd}
T {hold stops turbo at the shifter} 490 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 660 0 0 {name=M90 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 0 {name=l103 lab=turbo_hi}
C {lab_pin.sym} 760 660 0 0 {name=l104 lab=hold}
C {lab_pin.sym} 800 690 0 0 {name=l105 lab=ts_turbo}
C {lab_pin.sym} 800 660 0 0 {name=l106 lab=gnd}
T {hold lowers turbo_hi} 750 705 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 660 0 0 {name=R4 w=0.5e-6 l=48.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 630 0 0 {name=l107 lab=vcc}
C {lab_pin.sym} 1040 690 0 0 {name=l108 lab=sel_ref}
T {25 kohm, 1 V drop so the selectors suit the low pump node} 1010 705 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 660 0 0 {name=R5 w=0.5e-6 l=29e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 630 0 0 {name=l109 lab=sel_ref}
C {lab_pin.sym} 1300 690 0 0 {name=l110 lab=turbo_hi}
T {15 kohm, 0.6 V swing} 1270 705 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 660 0 0 {name=R6 w=0.5e-6 l=29e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 630 0 0 {name=l111 lab=sel_ref}
C {lab_pin.sym} 1560 690 0 0 {name=l112 lab=turbo_lo}
T {15 kohm, 0.6 V swing} 1530 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 660 0 0 {name=M15 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 630 0 0 {name=l113 lab=hold_lo}
C {lab_pin.sym} 1800 660 0 0 {name=l114 lab=hold}
C {lab_pin.sym} 1840 690 0 0 {name=l115 lab=ts_hold}
C {lab_pin.sym} 1840 660 0 0 {name=l116 lab=gnd}
T {wide, keeps its tail in saturation at 1.14 V} 1790 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=M16 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l117 lab=hold_hi}
C {lab_pin.sym} -20 880 0 0 {name=l118 lab=hold_b}
C {lab_pin.sym} 20 910 0 0 {name=l119 lab=ts_hold}
C {lab_pin.sym} 20 880 0 0 {name=l120 lab=gnd}
T {wide, keeps its tail in saturation at 1.14 V} -30 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 880 0 0 {name=R7 w=0.5e-6 l=26.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 850 0 0 {name=l121 lab=vcc}
C {lab_pin.sym} 260 910 0 0 {name=l122 lab=pc_hold}
T {13.8 kohm, 0.55 V drop, hold above sel_ref} 230 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 880 0 0 {name=R8 w=0.5e-6 l=53.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 850 0 0 {name=l123 lab=pc_hold}
C {lab_pin.sym} 520 910 0 0 {name=l124 lab=hold_hi}
T {27.5 kohm, 1.1 V swing} 490 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 880 0 0 {name=R9 w=0.5e-6 l=53.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 850 0 0 {name=l125 lab=pc_hold}
C {lab_pin.sym} 780 910 0 0 {name=l126 lab=hold_lo}
T {27.5 kohm, 1.1 V swing} 750 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 880 0 0 {name=M17 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 0 {name=l127 lab=xa}
C {lab_pin.sym} 1020 880 0 0 {name=l128 lab=pol_p}
C {lab_pin.sym} 1060 910 0 0 {name=l129 lab=tx}
C {lab_pin.sym} 1060 880 0 0 {name=l130 lab=gnd}
T {pol pair} 1010 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 880 0 0 {name=M18 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 850 0 0 {name=l131 lab=xb}
C {lab_pin.sym} 1280 880 0 0 {name=l132 lab=pol_n}
C {lab_pin.sym} 1320 910 0 0 {name=l133 lab=tx}
C {lab_pin.sym} 1320 880 0 0 {name=l134 lab=gnd}
T {pol pair} 1270 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 880 0 0 {name=M19 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 850 0 0 {name=l135 lab=xo_p}
C {lab_pin.sym} 1540 880 0 0 {name=l136 lab=up_p}
C {lab_pin.sym} 1580 910 0 0 {name=l137 lab=xa}
C {lab_pin.sym} 1580 880 0 0 {name=l138 lab=gnd}
T {inverting quad half} 1530 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 880 0 0 {name=M20 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 850 0 0 {name=l139 lab=xo_n}
C {lab_pin.sym} 1800 880 0 0 {name=l140 lab=up_n}
C {lab_pin.sym} 1840 910 0 0 {name=l141 lab=xa}
C {lab_pin.sym} 1840 880 0 0 {name=l142 lab=gnd}
T {inverting quad half} 1790 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=M21 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l143 lab=xo_n}
C {lab_pin.sym} -20 1100 0 0 {name=l144 lab=up_p}
C {lab_pin.sym} 20 1130 0 0 {name=l145 lab=xb}
C {lab_pin.sym} 20 1100 0 0 {name=l146 lab=gnd}
T {straight quad half} -30 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1100 0 0 {name=M22 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 0 {name=l147 lab=xo_p}
C {lab_pin.sym} 240 1100 0 0 {name=l148 lab=up_n}
C {lab_pin.sym} 280 1130 0 0 {name=l149 lab=xb}
C {lab_pin.sym} 280 1100 0 0 {name=l150 lab=gnd}
T {straight quad half} 230 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1100 0 0 {name=R10 w=1e-6 l=3.9e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1070 0 0 {name=l151 lab=vcc}
C {lab_pin.sym} 520 1130 0 0 {name=l152 lab=xc}
T {1 kohm, xo_p and xo_n near vcc} 490 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1100 0 0 {name=R11 w=1e-6 l=38.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1070 0 0 {name=l153 lab=xc}
C {lab_pin.sym} 780 1130 0 0 {name=l154 lab=xo_p}
T {10 kohm, 0.3 V swing} 750 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1100 0 0 {name=R12 w=1e-6 l=38.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1070 0 0 {name=l155 lab=xc}
C {lab_pin.sym} 1040 1130 0 0 {name=l156 lab=xo_n}
T {10 kohm, 0.3 V swing} 1010 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1100 0 0 {name=M55 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 0 {name=l157 lab=vcc}
C {lab_pin.sym} 1280 1100 0 0 {name=l158 lab=xo_p}
C {lab_pin.sym} 1320 1130 0 0 {name=l159 lab=xs_p}
C {lab_pin.sym} 1320 1100 0 0 {name=l160 lab=gnd}
T {follower, drops xo by a Vgs to the pump gates} 1270 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1100 0 0 {name=M56 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 0 {name=l161 lab=vcc}
C {lab_pin.sym} 1540 1100 0 0 {name=l162 lab=xo_n}
C {lab_pin.sym} 1580 1130 0 0 {name=l163 lab=xs_n}
C {lab_pin.sym} 1580 1100 0 0 {name=l164 lab=gnd}
T {follower, drops xo by a Vgs to the pump gates} 1530 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1100 0 0 {name=M59 l=1u w=2u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1070 0 0 {name=l165 lab=xs_p}
C {lab_pin.sym} 1800 1100 0 0 {name=l166 lab=ibl}
C {lab_pin.sym} 1840 1130 0 0 {name=l167 lab=gnd}
C {lab_pin.sym} 1840 1100 0 0 {name=l168 lab=gnd}
T {follower sink, 10 uA} 1790 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=M60 l=1u w=2u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l169 lab=xs_n}
C {lab_pin.sym} -20 1320 0 0 {name=l170 lab=ibl}
C {lab_pin.sym} 20 1350 0 0 {name=l171 lab=gnd}
C {lab_pin.sym} 20 1320 0 0 {name=l172 lab=gnd}
T {follower sink, 10 uA} -30 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1320 0 0 {name=M23 l=0.45u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1290 0 0 {name=l173 lab=vc_n}
C {lab_pin.sym} 240 1320 0 0 {name=l174 lab=xs_p}
C {lab_pin.sym} 280 1350 0 0 {name=l175 lab=pump}
C {lab_pin.sym} 280 1320 0 0 {name=l176 lab=gnd}
T {steers up to 272 uA, saturated down to vc of 0.7 V} 230 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1320 0 0 {name=M24 l=0.45u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 0 {name=l177 lab=vc_p}
C {lab_pin.sym} 500 1320 0 0 {name=l178 lab=xs_n}
C {lab_pin.sym} 540 1350 0 0 {name=l179 lab=pump}
C {lab_pin.sym} 540 1320 0 0 {name=l180 lab=gnd}
T {steers up to 272 uA, saturated down to vc of 0.7 V} 490 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1320 0 0 {name=M25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1290 0 0 {name=l181 lab=pump}
C {lab_pin.sym} 760 1320 0 0 {name=l182 lab=sel_ref}
C {lab_pin.sym} 800 1350 0 0 {name=l183 lab=ga_p}
C {lab_pin.sym} 800 1320 0 0 {name=l184 lab=gnd}
T {4 uA selector} 750 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1320 0 0 {name=M26 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1290 0 0 {name=l185 lab=vc_p}
C {lab_pin.sym} 1020 1320 0 0 {name=l186 lab=hold_hi}
C {lab_pin.sym} 1060 1350 0 0 {name=l187 lab=ga_p}
C {lab_pin.sym} 1060 1320 0 0 {name=l188 lab=gnd}
T {4 uA selector, hold keeps the load current} 1010 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1320 0 0 {name=M27 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1290 0 0 {name=l189 lab=pump}
C {lab_pin.sym} 1280 1320 0 0 {name=l190 lab=sel_ref}
C {lab_pin.sym} 1320 1350 0 0 {name=l191 lab=ga_n}
C {lab_pin.sym} 1320 1320 0 0 {name=l192 lab=gnd}
T {4 uA selector} 1270 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1320 0 0 {name=M28 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1290 0 0 {name=l193 lab=vc_n}
C {lab_pin.sym} 1540 1320 0 0 {name=l194 lab=hold_hi}
C {lab_pin.sym} 1580 1350 0 0 {name=l195 lab=ga_n}
C {lab_pin.sym} 1580 1320 0 0 {name=l196 lab=gnd}
T {4 uA selector, hold keeps the load current} 1530 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1320 0 0 {name=M29 l=0.45u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1290 0 0 {name=l197 lab=pump}
C {lab_pin.sym} 1800 1320 0 0 {name=l198 lab=turbo_hi}
C {lab_pin.sym} 1840 1350 0 0 {name=l199 lab=gb_p}
C {lab_pin.sym} 1840 1320 0 0 {name=l200 lab=gnd}
T {132 uA selector to the pump} 1790 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1540 0 0 {name=M30 l=0.45u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l201 lab=vcc}
C {lab_pin.sym} -20 1540 0 0 {name=l202 lab=turbo_lo}
C {lab_pin.sym} 20 1570 0 0 {name=l203 lab=gb_p}
C {lab_pin.sym} 20 1540 0 0 {name=l204 lab=gnd}
T {132 uA selector, idle to vcc} -30 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1540 0 0 {name=M32 l=0.45u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1510 0 0 {name=l205 lab=pump}
C {lab_pin.sym} 240 1540 0 0 {name=l206 lab=turbo_hi}
C {lab_pin.sym} 280 1570 0 0 {name=l207 lab=gb_n}
C {lab_pin.sym} 280 1540 0 0 {name=l208 lab=gnd}
T {132 uA selector to the pump} 230 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1540 0 0 {name=M33 l=0.45u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1510 0 0 {name=l209 lab=vcc}
C {lab_pin.sym} 500 1540 0 0 {name=l210 lab=turbo_lo}
C {lab_pin.sym} 540 1570 0 0 {name=l211 lab=gb_n}
C {lab_pin.sym} 540 1540 0 0 {name=l212 lab=gnd}
T {132 uA selector, idle to vcc} 490 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1540 0 0 {name=M63 l=1u w=4u ng=1 m=25 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1510 0 0 {name=l213 lab=ff_g}
C {lab_pin.sym} 760 1540 0 0 {name=l214 lab=gl}
C {lab_pin.sym} 800 1570 0 0 {name=l215 lab=gnd}
C {lab_pin.sym} 800 1540 0 0 {name=l216 lab=gnd}
T {feed-forward reference, 25 uA} 750 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1540 0 0 {name=M67 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1510 0 0 {name=l217 lab=vcc}
C {lab_pin.sym} 1020 1540 0 0 {name=l218 lab=ff_g}
C {lab_pin.sym} 1060 1570 0 0 {name=l219 lab=ff_g}
C {lab_pin.sym} 1060 1540 0 0 {name=l220 lab=vcc}
T {feed-forward mirror} 1010 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1540 0 0 {name=M68 l=1u w=20u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1510 0 0 {name=l221 lab=vcc}
C {lab_pin.sym} 1280 1540 0 0 {name=l222 lab=ff_g}
C {lab_pin.sym} 1320 1570 0 0 {name=l223 lab=ffs_p}
C {lab_pin.sym} 1320 1540 0 0 {name=l224 lab=vcc}
T {100 uA into vc_p in turbo, short of the tail so vc never floats up} 1270 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1540 0 0 {name=M85 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1510 0 0 {name=l225 lab=ffs_p}
C {lab_pin.sym} 1540 1540 0 0 {name=l226 lab=ff_sw}
C {lab_pin.sym} 1580 1570 0 0 {name=l227 lab=vc_p}
C {lab_pin.sym} 1580 1540 0 0 {name=l228 lab=vcc}
T {feed-forward switch} 1530 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1540 0 0 {name=M69 l=1u w=20u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1510 0 0 {name=l229 lab=vcc}
C {lab_pin.sym} 1800 1540 0 0 {name=l230 lab=ff_g}
C {lab_pin.sym} 1840 1570 0 0 {name=l231 lab=ffs_n}
C {lab_pin.sym} 1840 1540 0 0 {name=l232 lab=vcc}
T {100 uA into vc_n in turbo, short of the tail so vc never floats up} 1790 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=M86 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l233 lab=ffs_n}
C {lab_pin.sym} -20 1760 0 0 {name=l234 lab=ff_sw}
C {lab_pin.sym} 20 1790 0 0 {name=l235 lab=vc_n}
C {lab_pin.sym} 20 1760 0 0 {name=l236 lab=vcc}
T {feed-forward switch} -30 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1760 0 0 {name=R19 w=0.5e-6 l=97e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1730 0 0 {name=l237 lab=vcc}
C {lab_pin.sym} 260 1790 0 0 {name=l238 lab=ff_sw}
T {50 kohm, turns the feed-forward off within 2 ns} 230 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1760 0 0 {name=M87 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1730 0 0 {name=l239 lab=ff_sw}
C {lab_pin.sym} 500 1760 0 0 {name=l240 lab=turbo}
C {lab_pin.sym} 540 1790 0 0 {name=l241 lab=ff_mid}
C {lab_pin.sym} 540 1760 0 0 {name=l242 lab=gnd}
T {turbo} 490 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1760 0 0 {name=M88 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1730 0 0 {name=l243 lab=ff_mid}
C {lab_pin.sym} 760 1760 0 0 {name=l244 lab=hold_b}
C {lab_pin.sym} 800 1790 0 0 {name=l245 lab=gnd}
C {lab_pin.sym} 800 1760 0 0 {name=l246 lab=gnd}
T {and not hold} 750 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1760 0 0 {name=M35 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1730 0 0 {name=l247 lab=vcc}
C {lab_pin.sym} 1020 1760 0 0 {name=l248 lab=vc_p}
C {lab_pin.sym} 1060 1790 0 0 {name=l249 lab=vc_p}
C {lab_pin.sym} 1060 1760 0 0 {name=l250 lab=vcc}
T {diode load, 8u/8u sets vc near vcc - 1.25 V} 1010 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1760 0 0 {name=M36 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1730 0 0 {name=l251 lab=vcc}
C {lab_pin.sym} 1280 1760 0 0 {name=l252 lab=vc_n}
C {lab_pin.sym} 1320 1790 0 0 {name=l253 lab=vc_n}
C {lab_pin.sym} 1320 1760 0 0 {name=l254 lab=vcc}
T {diode load, 8u/8u sets vc near vcc - 1.25 V} 1270 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1760 0 0 {name=M37 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1730 0 0 {name=l255 lab=vcc}
C {lab_pin.sym} 1540 1760 0 0 {name=l256 lab=vc_n}
C {lab_pin.sym} 1580 1790 0 0 {name=l257 lab=vc_p}
C {lab_pin.sym} 1580 1760 0 0 {name=l258 lab=vcc}
T {cross load, equal to the diode} 1530 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1760 0 0 {name=M38 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1730 0 0 {name=l259 lab=vcc}
C {lab_pin.sym} 1800 1760 0 0 {name=l260 lab=vc_p}
C {lab_pin.sym} 1840 1790 0 0 {name=l261 lab=vc_n}
C {lab_pin.sym} 1840 1760 0 0 {name=l262 lab=vcc}
T {cross load, equal to the diode} 1790 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1980 0 0 {name=C1 model=cap_cmim w=32e-6 l=32e-6 m=5 spiceprefix=X}
C {lab_pin.sym} 0 1950 0 0 {name=l263 lab=vc_p}
C {lab_pin.sym} 0 2010 0 0 {name=l264 lab=vc_n}
T {7.7 pF, 0.2 mV a bus cycle at 8 uA} -30 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 1980 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 260 1950 0 0 {name=l265 lab=vc_p}
C {lab_pin.sym} 260 2010 0 0 {name=l266 lab=gnd}
T {route to mixers and qbd} 230 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1980 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 520 1950 0 0 {name=l267 lab=vc_n}
C {lab_pin.sym} 520 2010 0 0 {name=l268 lab=gnd}
T {route to mixers and qbd} 490 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1980 0 0 {name=M70 l=1u w=2u ng=1 m=100 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1950 0 0 {name=l269 lab=qs_e}
C {lab_pin.sym} 760 1980 0 0 {name=l270 lab=ibl}
C {lab_pin.sym} 800 2010 0 0 {name=l271 lab=gnd}
C {lab_pin.sym} 800 1980 0 0 {name=l272 lab=gnd}
T {sampler tail, 100 uA, a quarter of a control pair} 750 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 1980 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 1950 0 0 {name=l273 lab=qs_c}
C {lab_pin.sym} 1020 1980 0 0 {name=l274 lab=qs_b}
C {lab_pin.sym} 1060 2010 0 0 {name=l275 lab=qs_e}
C {lab_pin.sym} 1060 1980 0 0 {name=l276 lab=gnd}
T {sampler, same device as a control transistor} 1010 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 1980 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1320 1950 0 0 {name=l277 lab=vcc}
C {lab_pin.sym} 1280 1980 0 0 {name=l278 lab=vcc}
C {lab_pin.sym} 1320 2010 0 0 {name=l279 lab=qs_c}
C {lab_pin.sym} 1320 1980 0 0 {name=l280 lab=gnd}
T {sampler collector one Vbe down} 1270 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1980 0 0 {name=M71 l=4u w=0.5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1950 0 0 {name=l281 lab=vcc}
C {lab_pin.sym} 1540 1980 0 0 {name=l282 lab=qs_b}
C {lab_pin.sym} 1580 2010 0 0 {name=l283 lab=qs_b}
C {lab_pin.sym} 1580 1980 0 0 {name=l284 lab=vcc}
T {takes the sampler base current} 1530 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 1980 0 0 {name=C8 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1950 0 0 {name=l285 lab=qs_b}
C {lab_pin.sym} 1820 2010 0 0 {name=l286 lab=gnd}
T {starts qs_b low, so it settles from below} 1790 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2200 0 0 {name=M72 l=4u w=0.5u ng=1 m=23 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l287 lab=vcc}
C {lab_pin.sym} -20 2200 0 0 {name=l288 lab=qs_b}
C {lab_pin.sym} 20 2230 0 0 {name=l289 lab=bc_d}
C {lab_pin.sym} 20 2200 0 0 {name=l290 lab=vcc}
T {11.5 times, trimmed on the cp bench over three corners} -30 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2200 0 0 {name=M73 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2170 0 0 {name=l291 lab=bc_d}
C {lab_pin.sym} 240 2200 0 0 {name=l292 lab=bc_d}
C {lab_pin.sym} 280 2230 0 0 {name=l293 lab=gnd}
C {lab_pin.sym} 280 2200 0 0 {name=l294 lab=gnd}
T {return tail mirror} 230 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2200 0 0 {name=M74 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2170 0 0 {name=l295 lab=bc_t}
C {lab_pin.sym} 500 2200 0 0 {name=l296 lab=bc_d}
C {lab_pin.sym} 540 2230 0 0 {name=l297 lab=gnd}
C {lab_pin.sym} 540 2200 0 0 {name=l298 lab=gnd}
T {return tail} 490 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 2200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 2170 0 0 {name=l299 lab=bc_p}
C {lab_pin.sym} 760 2200 0 0 {name=l300 lab=vc_p}
C {lab_pin.sym} 800 2230 0 0 {name=l301 lab=bc_t}
C {lab_pin.sym} 800 2200 0 0 {name=l302 lab=gnd}
T {return pair, same tanh as the control pairs} 750 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 2200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 2170 0 0 {name=l303 lab=bc_n}
C {lab_pin.sym} 1020 2200 0 0 {name=l304 lab=vc_n}
C {lab_pin.sym} 1060 2230 0 0 {name=l305 lab=bc_t}
C {lab_pin.sym} 1060 2200 0 0 {name=l306 lab=gnd}
T {return pair, same tanh as the control pairs} 1010 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2200 0 0 {name=M75 l=3u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 0 {name=l307 lab=vcc}
C {lab_pin.sym} 1280 2200 0 0 {name=l308 lab=bc_p}
C {lab_pin.sym} 1320 2230 0 0 {name=l309 lab=bc_p}
C {lab_pin.sym} 1320 2200 0 0 {name=l310 lab=vcc}
T {return mirror, small so it follows vc within 1 ns} 1270 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2200 0 0 {name=M76 l=3u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2170 0 0 {name=l311 lab=vcc}
C {lab_pin.sym} 1540 2200 0 0 {name=l312 lab=bc_p}
C {lab_pin.sym} 1580 2230 0 0 {name=l313 lab=vc_p}
C {lab_pin.sym} 1580 2200 0 0 {name=l314 lab=vcc}
T {returns vc_p base current} 1530 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 2200 0 0 {name=M77 l=3u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2170 0 0 {name=l315 lab=vcc}
C {lab_pin.sym} 1800 2200 0 0 {name=l316 lab=bc_n}
C {lab_pin.sym} 1840 2230 0 0 {name=l317 lab=bc_n}
C {lab_pin.sym} 1840 2200 0 0 {name=l318 lab=vcc}
T {return mirror, small so it follows vc within 1 ns} 1790 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2420 0 0 {name=M78 l=3u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2390 0 0 {name=l319 lab=vcc}
C {lab_pin.sym} -20 2420 0 0 {name=l320 lab=bc_n}
C {lab_pin.sym} 20 2450 0 0 {name=l321 lab=vc_n}
C {lab_pin.sym} 20 2420 0 0 {name=l322 lab=vcc}
T {returns vc_n base current} -30 2465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2420 0 0 {name=M79 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2390 0 0 {name=l323 lab=bc_p}
C {lab_pin.sym} 240 2420 0 0 {name=l324 lab=sd}
C {lab_pin.sym} 280 2450 0 0 {name=l325 lab=gnd}
C {lab_pin.sym} 280 2420 0 0 {name=l326 lab=gnd}
T {keep-alive, 1 uA} 230 2465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2420 0 0 {name=M80 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2390 0 0 {name=l327 lab=bc_n}
C {lab_pin.sym} 500 2420 0 0 {name=l328 lab=sd}
C {lab_pin.sym} 540 2450 0 0 {name=l329 lab=gnd}
C {lab_pin.sym} 540 2420 0 0 {name=l330 lab=gnd}
T {keep-alive, 1 uA} 490 2465 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 2420 0 0 {name=R13 w=0.5e-6 l=60e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 2390 0 0 {name=l331 lab=vc_p}
C {lab_pin.sym} 780 2450 0 0 {name=l332 lab=vc_p_drop}
T {30.9 kohm, 0.19 V limit offset at 6 uA} 750 2465 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 2420 0 0 {name=R14 w=0.5e-6 l=60e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2390 0 0 {name=l333 lab=vc_n}
C {lab_pin.sym} 1040 2450 0 0 {name=l334 lab=vc_n_drop}
T {30.9 kohm, 0.19 V limit offset at 6 uA} 1010 2465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2420 0 0 {name=M39 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2390 0 0 {name=l335 lab=vcc}
C {lab_pin.sym} 1280 2420 0 0 {name=l336 lab=vc_p_drop}
C {lab_pin.sym} 1320 2450 0 0 {name=l337 lab=lim_tail_p}
C {lab_pin.sym} 1320 2420 0 0 {name=l338 lab=gnd}
T {limit pair, weak inversion} 1270 2465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2420 0 0 {name=M40 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2390 0 0 {name=l339 lab=lim_p}
C {lab_pin.sym} 1540 2420 0 0 {name=l340 lab=vc_n}
C {lab_pin.sym} 1580 2450 0 0 {name=l341 lab=lim_tail_p}
C {lab_pin.sym} 1580 2420 0 0 {name=l342 lab=gnd}
T {limit pair, weak inversion} 1530 2465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 2420 0 0 {name=M41 l=1u w=2u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2390 0 0 {name=l343 lab=lim_tail_p}
C {lab_pin.sym} 1800 2420 0 0 {name=l344 lab=ibl}
C {lab_pin.sym} 1840 2450 0 0 {name=l345 lab=gnd}
C {lab_pin.sym} 1840 2420 0 0 {name=l346 lab=gnd}
T {limit tail, 10 uA} 1790 2465 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2640 0 0 {name=R15 w=0.5e-6 l=150e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2610 0 0 {name=l347 lab=vcc}
C {lab_pin.sym} 0 2670 0 0 {name=l348 lab=lim_p}
T {77 kohm, 0.78 V swing} -30 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2640 0 0 {name=M42 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2610 0 0 {name=l349 lab=vcc}
C {lab_pin.sym} 240 2640 0 0 {name=l350 lab=vc_n_drop}
C {lab_pin.sym} 280 2670 0 0 {name=l351 lab=lim_tail_n}
C {lab_pin.sym} 280 2640 0 0 {name=l352 lab=gnd}
T {limit pair, weak inversion} 230 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2640 0 0 {name=M43 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2610 0 0 {name=l353 lab=lim_n}
C {lab_pin.sym} 500 2640 0 0 {name=l354 lab=vc_p}
C {lab_pin.sym} 540 2670 0 0 {name=l355 lab=lim_tail_n}
C {lab_pin.sym} 540 2640 0 0 {name=l356 lab=gnd}
T {limit pair, weak inversion} 490 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2640 0 0 {name=M44 l=1u w=2u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2610 0 0 {name=l357 lab=lim_tail_n}
C {lab_pin.sym} 760 2640 0 0 {name=l358 lab=ibl}
C {lab_pin.sym} 800 2670 0 0 {name=l359 lab=gnd}
C {lab_pin.sym} 800 2640 0 0 {name=l360 lab=gnd}
T {limit tail, 10 uA} 750 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 2640 0 0 {name=R16 w=0.5e-6 l=150e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2610 0 0 {name=l361 lab=vcc}
C {lab_pin.sym} 1040 2670 0 0 {name=l362 lab=lim_n}
T {77 kohm, 0.78 V swing} 1010 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2640 0 0 {name=M57 l=0.45u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2610 0 0 {name=l363 lab=vcc}
C {lab_pin.sym} 1280 2640 0 0 {name=l364 lab=lim_p}
C {lab_pin.sym} 1320 2670 0 0 {name=l365 lab=ls_p}
C {lab_pin.sym} 1320 2640 0 0 {name=l366 lab=gnd}
T {wide follower, so ls meets the XOR level before the limit pair saturates} 1270 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2640 0 0 {name=M58 l=0.45u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2610 0 0 {name=l367 lab=vcc}
C {lab_pin.sym} 1540 2640 0 0 {name=l368 lab=lim_n}
C {lab_pin.sym} 1580 2670 0 0 {name=l369 lab=ls_n}
C {lab_pin.sym} 1580 2640 0 0 {name=l370 lab=gnd}
T {as M57} 1530 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 2640 0 0 {name=M61 l=1u w=2u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2610 0 0 {name=l371 lab=ls_p}
C {lab_pin.sym} 1800 2640 0 0 {name=l372 lab=ibl}
C {lab_pin.sym} 1840 2670 0 0 {name=l373 lab=gnd}
C {lab_pin.sym} 1840 2640 0 0 {name=l374 lab=gnd}
T {follower sink, 10 uA} 1790 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2860 0 0 {name=M62 l=1u w=2u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l375 lab=ls_n}
C {lab_pin.sym} -20 2860 0 0 {name=l376 lab=ibl}
C {lab_pin.sym} 20 2890 0 0 {name=l377 lab=gnd}
C {lab_pin.sym} 20 2860 0 0 {name=l378 lab=gnd}
T {follower sink, 10 uA} -30 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2860 0 0 {name=M45 l=0.45u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2830 0 0 {name=l379 lab=vc_p}
C {lab_pin.sym} 240 2860 0 0 {name=l380 lab=ls_p}
C {lab_pin.sym} 280 2890 0 0 {name=l381 lab=pump}
C {lab_pin.sym} 280 2860 0 0 {name=l382 lab=gnd}
T {as M24, takes the pump at the limit} 230 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2860 0 0 {name=M46 l=0.45u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2830 0 0 {name=l383 lab=vc_n}
C {lab_pin.sym} 500 2860 0 0 {name=l384 lab=ls_n}
C {lab_pin.sym} 540 2890 0 0 {name=l385 lab=pump}
C {lab_pin.sym} 540 2860 0 0 {name=l386 lab=gnd}
T {as M23, takes the pump at the limit} 490 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 2860 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 780 2830 0 0 {name=l387 lab=lim_p}
C {lab_pin.sym} 780 2890 0 0 {name=l388 lab=gnd}
T {route to M45} 750 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 2860 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 2830 0 0 {name=l389 lab=lim_n}
C {lab_pin.sym} 1040 2890 0 0 {name=l390 lab=gnd}
T {route to M46} 1010 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2860 0 0 {name=M91 l=1u w=2u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2830 0 0 {name=l399 lab=sg_x}
C {lab_pin.sym} 1280 2860 0 0 {name=l400 lab=ib}
C {lab_pin.sym} 1320 2890 0 0 {name=l401 lab=gnd}
C {lab_pin.sym} 1320 2860 0 0 {name=l402 lab=gnd}
T {start sink, half of M92 at the level} 1270 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2860 0 0 {name=M92 l=2u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2830 0 0 {name=l403 lab=vcc}
C {lab_pin.sym} 1540 2860 0 0 {name=l404 lab=sd_g}
C {lab_pin.sym} 1580 2890 0 0 {name=l405 lab=sg_x}
C {lab_pin.sym} 1580 2860 0 0 {name=l406 lab=vcc}
T {start sense, 12 uA at the level} 1530 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 2860 0 0 {name=M93 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2830 0 0 {name=l407 lab=sd_g}
C {lab_pin.sym} 1800 2860 0 0 {name=l408 lab=sg_x}
C {lab_pin.sym} 1840 2890 0 0 {name=l409 lab=gnd}
C {lab_pin.sym} 1840 2860 0 0 {name=l410 lab=vcc}
T {pulls sd_g down until M92 wins} 1790 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3080 0 0 {name=M94 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3050 0 0 {name=l411 lab=vcc}
C {lab_pin.sym} -20 3080 0 0 {name=l412 lab=sd_g}
C {lab_pin.sym} 20 3110 0 0 {name=l413 lab=sd_x}
C {lab_pin.sym} 20 3080 0 0 {name=l414 lab=vcc}
T {start sense feed, 6 uA} -30 3125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 3080 0 0 {name=M95 l=2u w=2u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3050 0 0 {name=l415 lab=sd_x}
C {lab_pin.sym} 240 3080 0 0 {name=l416 lab=sd}
C {lab_pin.sym} 280 3110 0 0 {name=l417 lab=gnd}
C {lab_pin.sym} 280 3080 0 0 {name=l418 lab=gnd}
T {start sense, 12 uA at the level} 230 3125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3080 0 0 {name=M96 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3050 0 0 {name=l419 lab=vcc}
C {lab_pin.sym} 500 3080 0 0 {name=l420 lab=sd_x}
C {lab_pin.sym} 540 3110 0 0 {name=l421 lab=sd}
C {lab_pin.sym} 540 3080 0 0 {name=l422 lab=gnd}
T {charges sd until M95 wins} 490 3125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 3080 0 0 {name=M97 l=2u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3050 0 0 {name=l423 lab=vcc}
C {lab_pin.sym} 760 3080 0 0 {name=l424 lab=sd_g}
C {lab_pin.sym} 800 3110 0 0 {name=l425 lab=gl_x}
C {lab_pin.sym} 800 3080 0 0 {name=l426 lab=vcc}
T {start sense feed, 12 uA} 750 3125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 3080 0 0 {name=M98 l=1u w=4u ng=1 m=24 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3050 0 0 {name=l427 lab=gl_x}
C {lab_pin.sym} 1020 3080 0 0 {name=l428 lab=gl}
C {lab_pin.sym} 1060 3110 0 0 {name=l429 lab=gnd}
C {lab_pin.sym} 1060 3080 0 0 {name=l430 lab=gnd}
T {start sense, 24 uA at the level} 1010 3125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 3080 0 0 {name=M99 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3050 0 0 {name=l431 lab=vcc}
C {lab_pin.sym} 1280 3080 0 0 {name=l432 lab=gl_x}
C {lab_pin.sym} 1320 3110 0 0 {name=l433 lab=gl}
C {lab_pin.sym} 1320 3080 0 0 {name=l434 lab=gnd}
T {charges gl until M98 wins} 1270 3125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 3080 0 0 {name=M102 l=2u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3050 0 0 {name=l435 lab=vcc}
C {lab_pin.sym} 1540 3080 0 0 {name=l436 lab=sd_g}
C {lab_pin.sym} 1580 3110 0 0 {name=l437 lab=ib_x}
C {lab_pin.sym} 1580 3080 0 0 {name=l438 lab=vcc}
T {start sense feed, 12 uA} 1530 3125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 3080 0 0 {name=M103 l=1u w=2u ng=1 m=24 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 3050 0 0 {name=l439 lab=ib_x}
C {lab_pin.sym} 1800 3080 0 0 {name=l440 lab=ibl}
C {lab_pin.sym} 1840 3110 0 0 {name=l441 lab=gnd}
C {lab_pin.sym} 1840 3080 0 0 {name=l442 lab=gnd}
T {start sense, 24 uA at the level} 1790 3125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3300 0 0 {name=M104 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 0 {name=l443 lab=vcc}
C {lab_pin.sym} -20 3300 0 0 {name=l444 lab=ib_x}
C {lab_pin.sym} 20 3330 0 0 {name=l445 lab=ibl}
C {lab_pin.sym} 20 3300 0 0 {name=l446 lab=gnd}
T {charges ibl until M103 wins} -30 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 3300 0 0 {name=M105 l=8u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3270 0 0 {name=l451 lab=st}
C {lab_pin.sym} 240 3300 0 0 {name=l452 lab=sd}
C {lab_pin.sym} 280 3330 0 0 {name=l453 lab=gnd}
C {lab_pin.sym} 280 3300 0 0 {name=l454 lab=gnd}
T {start flag, low once sd conducts} 230 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 3300 0 0 {name=M106 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3270 0 0 {name=l455 lab=vcc}
C {lab_pin.sym} 500 3300 0 0 {name=l456 lab=gnd}
C {lab_pin.sym} 540 3330 0 0 {name=l457 lab=st}
C {lab_pin.sym} 540 3300 0 0 {name=l458 lab=vcc}
T {start flag load, under 1 uA} 490 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 3300 0 0 {name=M107 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3270 0 0 {name=l459 lab=bc_d}
C {lab_pin.sym} 760 3300 0 0 {name=l460 lab=st}
C {lab_pin.sym} 800 3330 0 0 {name=l461 lab=gnd}
C {lab_pin.sym} 800 3300 0 0 {name=l462 lab=gnd}
T {holds the return off while st is high} 750 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 3300 0 0 {name=C9 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 3270 0 0 {name=l463 lab=vcc}
C {lab_pin.sym} 1040 3330 0 0 {name=l464 lab=st}
T {starts st high with the supply} 1010 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3520 0 0 {name=M108 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3490 0 0 {name=l465 lab=vc_p}
C {lab_pin.sym} -20 3520 0 0 {name=l466 lab=ls_p}
C {lab_pin.sym} 20 3550 0 0 {name=l467 lab=hc}
C {lab_pin.sym} 20 3520 0 0 {name=l468 lab=gnd}
T {hold clamp, a quarter of M110} -30 3565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 3520 0 0 {name=M109 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3490 0 0 {name=l469 lab=vc_n}
C {lab_pin.sym} 240 3520 0 0 {name=l470 lab=ls_n}
C {lab_pin.sym} 280 3550 0 0 {name=l471 lab=hc}
C {lab_pin.sym} 280 3520 0 0 {name=l472 lab=gnd}
T {hold clamp, a quarter of M111} 230 3565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3520 0 0 {name=M110 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3490 0 0 {name=l473 lab=vcc}
C {lab_pin.sym} 500 3520 0 0 {name=l474 lab=xs_p}
C {lab_pin.sym} 540 3550 0 0 {name=l475 lab=hc}
C {lab_pin.sym} 540 3520 0 0 {name=l476 lab=gnd}
T {clamp idle into vcc} 490 3565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 3520 0 0 {name=M111 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3490 0 0 {name=l477 lab=vcc}
C {lab_pin.sym} 760 3520 0 0 {name=l478 lab=xs_n}
C {lab_pin.sym} 800 3550 0 0 {name=l479 lab=hc}
C {lab_pin.sym} 800 3520 0 0 {name=l480 lab=gnd}
T {clamp idle into vcc} 750 3565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 3520 0 0 {name=M112 l=8u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3490 0 0 {name=l481 lab=hc}
C {lab_pin.sym} 1020 3520 0 0 {name=l482 lab=sd}
C {lab_pin.sym} 1060 3550 0 0 {name=l483 lab=gnd}
C {lab_pin.sym} 1060 3520 0 0 {name=l484 lab=gnd}
T {clamp tail, 4 uA in every gear} 1010 3565 0 0 0.2 0.2 {}
