v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc16: divide by 16} -200 -120 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p4 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=q1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=p1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1u, 3.5 GHz margin at ss_hot} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=p1}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=a1}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vdd}
T {series with MP11} 270 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=a1}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=q1}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=gnd}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=gnd}
T {0.5u, D input} 510 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MP13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=in}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=b1}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=vdd}
T {precharge b1} 750 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l17 lab=b1}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=a1}
C {lab_pin.sym} 980 30 0 0 {name=l19 lab=n1}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=gnd}
T {evaluate} 990 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=n1}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=in}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=gnd}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=gnd}
T {evaluate foot} 1230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MP14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=b1}
C {lab_pin.sym} 1460 30 0 0 {name=l27 lab=q1}
C {lab_pin.sym} 1460 0 0 0 {name=l28 lab=vdd}
T {output pull-up} 1470 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 lab=q1}
C {lab_pin.sym} 1660 0 0 0 {name=l30 lab=in}
C {lab_pin.sym} 1700 30 0 0 {name=l31 lab=m1}
C {lab_pin.sym} 1700 0 0 0 {name=l32 lab=gnd}
T {clocked pull-down} 1710 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MN15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l33 lab=m1}
C {lab_pin.sym} 1900 0 0 0 {name=l34 lab=b1}
C {lab_pin.sym} 1940 30 0 0 {name=l35 lab=gnd}
C {lab_pin.sym} 1940 0 0 0 {name=l36 lab=gnd}
T {pull-down} 1950 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l38 lab=q2}
C {lab_pin.sym} 20 230 0 0 {name=l39 lab=p2}
C {lab_pin.sym} 20 200 0 0 {name=l40 lab=vdd}
T {as MP11} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 200 0 0 {name=MP22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l41 lab=p2}
C {lab_pin.sym} 220 200 0 0 {name=l42 lab=q1}
C {lab_pin.sym} 260 230 0 0 {name=l43 lab=a2}
C {lab_pin.sym} 260 200 0 0 {name=l44 lab=vdd}
T {as MP12} 270 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=MN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l45 lab=a2}
C {lab_pin.sym} 460 200 0 0 {name=l46 lab=q2}
C {lab_pin.sym} 500 230 0 0 {name=l47 lab=gnd}
C {lab_pin.sym} 500 200 0 0 {name=l48 lab=gnd}
T {as MN11} 510 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=MP23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 700 200 0 0 {name=l50 lab=q1}
C {lab_pin.sym} 740 230 0 0 {name=l51 lab=b2}
C {lab_pin.sym} 740 200 0 0 {name=l52 lab=vdd}
T {as MP13} 750 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MN22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l53 lab=b2}
C {lab_pin.sym} 940 200 0 0 {name=l54 lab=a2}
C {lab_pin.sym} 980 230 0 0 {name=l55 lab=n2}
C {lab_pin.sym} 980 200 0 0 {name=l56 lab=gnd}
T {as MN12} 990 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l57 lab=n2}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=q1}
C {lab_pin.sym} 1220 230 0 0 {name=l59 lab=gnd}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=gnd}
T {as MN13} 1230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 200 0 0 {name=MP24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1420 200 0 0 {name=l62 lab=b2}
C {lab_pin.sym} 1460 230 0 0 {name=l63 lab=q2}
C {lab_pin.sym} 1460 200 0 0 {name=l64 lab=vdd}
T {as MP14} 1470 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=MN24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l65 lab=q2}
C {lab_pin.sym} 1660 200 0 0 {name=l66 lab=q1}
C {lab_pin.sym} 1700 230 0 0 {name=l67 lab=m2}
C {lab_pin.sym} 1700 200 0 0 {name=l68 lab=gnd}
T {as MN14} 1710 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=MN25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 170 0 0 {name=l69 lab=m2}
C {lab_pin.sym} 1900 200 0 0 {name=l70 lab=b2}
C {lab_pin.sym} 1940 230 0 0 {name=l71 lab=gnd}
C {lab_pin.sym} 1940 200 0 0 {name=l72 lab=gnd}
T {as MN15} 1950 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l74 lab=q3}
C {lab_pin.sym} 20 430 0 0 {name=l75 lab=p3}
C {lab_pin.sym} 20 400 0 0 {name=l76 lab=vdd}
T {as MP11} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 400 0 0 {name=MP32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l77 lab=p3}
C {lab_pin.sym} 220 400 0 0 {name=l78 lab=q2}
C {lab_pin.sym} 260 430 0 0 {name=l79 lab=a3}
C {lab_pin.sym} 260 400 0 0 {name=l80 lab=vdd}
T {as MP12} 270 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=MN31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l81 lab=a3}
C {lab_pin.sym} 460 400 0 0 {name=l82 lab=q3}
C {lab_pin.sym} 500 430 0 0 {name=l83 lab=gnd}
C {lab_pin.sym} 500 400 0 0 {name=l84 lab=gnd}
T {as MN11} 510 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MP33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 700 400 0 0 {name=l86 lab=q2}
C {lab_pin.sym} 740 430 0 0 {name=l87 lab=b3}
C {lab_pin.sym} 740 400 0 0 {name=l88 lab=vdd}
T {as MP13} 750 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MN32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l89 lab=b3}
C {lab_pin.sym} 940 400 0 0 {name=l90 lab=a3}
C {lab_pin.sym} 980 430 0 0 {name=l91 lab=n3}
C {lab_pin.sym} 980 400 0 0 {name=l92 lab=gnd}
T {as MN12} 990 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MN33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l93 lab=n3}
C {lab_pin.sym} 1180 400 0 0 {name=l94 lab=q2}
C {lab_pin.sym} 1220 430 0 0 {name=l95 lab=gnd}
C {lab_pin.sym} 1220 400 0 0 {name=l96 lab=gnd}
T {as MN13} 1230 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MP34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1420 400 0 0 {name=l98 lab=b3}
C {lab_pin.sym} 1460 430 0 0 {name=l99 lab=q3}
C {lab_pin.sym} 1460 400 0 0 {name=l100 lab=vdd}
T {as MP14} 1470 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=MN34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l101 lab=q3}
C {lab_pin.sym} 1660 400 0 0 {name=l102 lab=q2}
C {lab_pin.sym} 1700 430 0 0 {name=l103 lab=m3}
C {lab_pin.sym} 1700 400 0 0 {name=l104 lab=gnd}
T {as MN14} 1710 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 400 0 0 {name=MN35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 370 0 0 {name=l105 lab=m3}
C {lab_pin.sym} 1900 400 0 0 {name=l106 lab=b3}
C {lab_pin.sym} 1940 430 0 0 {name=l107 lab=gnd}
C {lab_pin.sym} 1940 400 0 0 {name=l108 lab=gnd}
T {as MN15} 1950 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l110 lab=q4}
C {lab_pin.sym} 20 630 0 0 {name=l111 lab=p4}
C {lab_pin.sym} 20 600 0 0 {name=l112 lab=vdd}
T {as MP11} 30 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 600 0 0 {name=MP42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=l113 lab=p4}
C {lab_pin.sym} 220 600 0 0 {name=l114 lab=q3}
C {lab_pin.sym} 260 630 0 0 {name=l115 lab=a4}
C {lab_pin.sym} 260 600 0 0 {name=l116 lab=vdd}
T {as MP12} 270 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=MN41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l117 lab=a4}
C {lab_pin.sym} 460 600 0 0 {name=l118 lab=q4}
C {lab_pin.sym} 500 630 0 0 {name=l119 lab=gnd}
C {lab_pin.sym} 500 600 0 0 {name=l120 lab=gnd}
T {as MN11} 510 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=MP43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 700 600 0 0 {name=l122 lab=q3}
C {lab_pin.sym} 740 630 0 0 {name=l123 lab=b4}
C {lab_pin.sym} 740 600 0 0 {name=l124 lab=vdd}
T {as MP13} 750 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MN42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l125 lab=b4}
C {lab_pin.sym} 940 600 0 0 {name=l126 lab=a4}
C {lab_pin.sym} 980 630 0 0 {name=l127 lab=n4}
C {lab_pin.sym} 980 600 0 0 {name=l128 lab=gnd}
T {as MN12} 990 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l129 lab=n4}
C {lab_pin.sym} 1180 600 0 0 {name=l130 lab=q3}
C {lab_pin.sym} 1220 630 0 0 {name=l131 lab=gnd}
C {lab_pin.sym} 1220 600 0 0 {name=l132 lab=gnd}
T {as MN13} 1230 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=MP44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1420 600 0 0 {name=l134 lab=b4}
C {lab_pin.sym} 1460 630 0 0 {name=l135 lab=q4}
C {lab_pin.sym} 1460 600 0 0 {name=l136 lab=vdd}
T {as MP14} 1470 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=MN44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l137 lab=q4}
C {lab_pin.sym} 1660 600 0 0 {name=l138 lab=q3}
C {lab_pin.sym} 1700 630 0 0 {name=l139 lab=m4}
C {lab_pin.sym} 1700 600 0 0 {name=l140 lab=gnd}
T {as MN14} 1710 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 600 0 0 {name=MN45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 570 0 0 {name=l141 lab=m4}
C {lab_pin.sym} 1900 600 0 0 {name=l142 lab=b4}
C {lab_pin.sym} 1940 630 0 0 {name=l143 lab=gnd}
C {lab_pin.sym} 1940 600 0 0 {name=l144 lab=gnd}
T {as MN15} 1950 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP51 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l146 lab=q4}
C {lab_pin.sym} 20 830 0 0 {name=l147 lab=qb}
C {lab_pin.sym} 20 800 0 0 {name=l148 lab=vdd}
T {small, light load on q4} 30 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 800 0 0 {name=MN51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l149 lab=qb}
C {lab_pin.sym} 220 800 0 0 {name=l150 lab=q4}
C {lab_pin.sym} 260 830 0 0 {name=l151 lab=gnd}
C {lab_pin.sym} 260 800 0 0 {name=l152 lab=gnd}
T {small, light load on q4} 270 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 800 0 0 {name=MP52 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 460 800 0 0 {name=l154 lab=qb}
C {lab_pin.sym} 500 830 0 0 {name=l155 lab=out}
C {lab_pin.sym} 500 800 0 0 {name=l156 lab=vdd}
T {2x, drives the 20 fF clock net} 510 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=MN52 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l157 lab=out}
C {lab_pin.sym} 700 800 0 0 {name=l158 lab=qb}
C {lab_pin.sym} 740 830 0 0 {name=l159 lab=gnd}
C {lab_pin.sym} 740 800 0 0 {name=l160 lab=gnd}
T {2x, drives the 20 fF clock net} 750 840 0 0 0.2 0.2 {}
