v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: bandgap, 20 uA mirror, current-sensing start-up and latch guard} -200 -120 0 0 0.5 0.5 {}
C {opin.sym} -200 0 0 0 {name=p1 lab=vbg}
C {opin.sym} -200 40 0 0 {name=p2 lab=ib0}
C {opin.sym} -200 80 0 0 {name=p3 lab=ib1}
C {opin.sym} -200 120 0 0 {name=p4 lab=ib2}
C {opin.sym} -200 160 0 0 {name=p5 lab=ib3}
C {opin.sym} -200 200 0 0 {name=p6 lab=ib4}
C {opin.sym} -200 240 0 0 {name=p7 lab=ib5}
C {opin.sym} -200 280 0 0 {name=p8 lab=ib6}
C {opin.sym} -200 320 0 0 {name=p9 lab=ib7}
C {opin.sym} -200 360 0 0 {name=p10 lab=ib8}
C {opin.sym} -200 400 0 0 {name=p11 lab=ib9}
C {opin.sym} -200 440 0 0 {name=p12 lab=ib10}
C {opin.sym} -200 480 0 0 {name=p13 lab=ib11}
C {opin.sym} -200 520 0 0 {name=p14 lab=ib12}
C {opin.sym} -200 560 0 0 {name=p15 lab=ib13}
C {iopin.sym} -200 600 0 0 {name=p16 lab=vcc}
C {iopin.sym} -200 640 0 0 {name=p17 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=k1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bt}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=e}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=gnd}
T {unit emitter, 20 uA, no thermal node} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx="8 selft=0"}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=k2}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=bt}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=e2}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=gnd}
T {8 emitters, dVbe = VT ln 8} 270 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RC1 w=1e-6 l=22.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l9 lab=c1}
C {lab_pin.sym} 480 30 0 0 {name=l10 lab=k1}
T {6 k, Vce below 1.3 V at ff_cold} 510 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RC2 w=1e-6 l=22.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l11 lab=pg}
C {lab_pin.sym} 720 30 0 0 {name=l12 lab=k2}
T {6 k, matches RC1} 750 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R2 w=1e-6 l=10u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l13 lab=e2}
C {lab_pin.sym} 960 30 0 0 {name=l14 lab=e}
T {2.7 k, 20 uA from dVbe} 990 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=1e-6 l=27u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l15 lab=e}
C {lab_pin.sym} 1200 30 0 0 {name=l16 lab=gnd}
T {7.1 k, zero TC of bt at 1.04 V} 1230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MP1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=c1}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=c1}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=vcc}
T {8u/1u, Vsg 1.05 V at 20 uA} 1470 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MP2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l21 lab=vcc}
C {lab_pin.sym} 1660 0 0 0 {name=l22 lab=c1}
C {lab_pin.sym} 1700 30 0 0 {name=l23 lab=pg}
C {lab_pin.sym} 1700 0 0 0 {name=l24 lab=vcc}
T {same unit as MP1} 1710 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP3 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=bg}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vcc}
T {same unit as outputs} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 200 0 0 {name=RA w=0.5e-6 l=15.25u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 170 0 0 {name=l29 lab=bg}
C {lab_pin.sym} 240 230 0 0 {name=l30 lab=bt}
T {8 k, narrow for a fast bg} 270 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 200 0 0 {name=RB w=0.5e-6 l=100u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 170 0 0 {name=l31 lab=bt}
C {lab_pin.sym} 480 230 0 0 {name=l32 lab=gnd}
T {52 k, RA + RB sets 20 uA} 510 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=RF w=0.5e-6 l=38.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 170 0 0 {name=l33 lab=bg}
C {lab_pin.sym} 720 230 0 0 {name=l34 lab=vbg}
T {20 k, keeps vbg load off the loop} 750 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 200 0 0 {name=CG model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 960 170 0 0 {name=l35 lab=vcc}
C {lab_pin.sym} 960 230 0 0 {name=l36 lab=pg}
T {0.3 pF, dominant pole with the gates} 990 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MO0 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l37 lab=vcc}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=pg}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=ib0}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=vcc}
T {same unit as MP3, 20 uA} 1230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 200 0 0 {name=MO1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 0 {name=l41 lab=vcc}
C {lab_pin.sym} 1420 200 0 0 {name=l42 lab=pg}
C {lab_pin.sym} 1460 230 0 0 {name=l43 lab=ib1}
C {lab_pin.sym} 1460 200 0 0 {name=l44 lab=vcc}
T {same unit as MP3, 20 uA} 1470 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 200 0 0 {name=MO2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l45 lab=vcc}
C {lab_pin.sym} 1660 200 0 0 {name=l46 lab=pg}
C {lab_pin.sym} 1700 230 0 0 {name=l47 lab=ib2}
C {lab_pin.sym} 1700 200 0 0 {name=l48 lab=vcc}
T {same unit as MP3, 20 uA} 1710 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MO3 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=vcc}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=ib3}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vcc}
T {same unit as MP3, 20 uA} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 400 0 0 {name=MO4 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l53 lab=vcc}
C {lab_pin.sym} 220 400 0 0 {name=l54 lab=pg}
C {lab_pin.sym} 260 430 0 0 {name=l55 lab=ib4}
C {lab_pin.sym} 260 400 0 0 {name=l56 lab=vcc}
T {same unit as MP3, 20 uA} 270 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 400 0 0 {name=MO5 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l57 lab=vcc}
C {lab_pin.sym} 460 400 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 500 430 0 0 {name=l59 lab=ib5}
C {lab_pin.sym} 500 400 0 0 {name=l60 lab=vcc}
T {same unit as MP3, 20 uA} 510 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 400 0 0 {name=MO6 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l61 lab=vcc}
C {lab_pin.sym} 700 400 0 0 {name=l62 lab=pg}
C {lab_pin.sym} 740 430 0 0 {name=l63 lab=ib6}
C {lab_pin.sym} 740 400 0 0 {name=l64 lab=vcc}
T {same unit as MP3, 20 uA} 750 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 400 0 0 {name=MO7 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l65 lab=vcc}
C {lab_pin.sym} 940 400 0 0 {name=l66 lab=pg}
C {lab_pin.sym} 980 430 0 0 {name=l67 lab=ib7}
C {lab_pin.sym} 980 400 0 0 {name=l68 lab=vcc}
T {same unit as MP3, 20 uA} 990 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MO8 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l69 lab=vcc}
C {lab_pin.sym} 1180 400 0 0 {name=l70 lab=pg}
C {lab_pin.sym} 1220 430 0 0 {name=l71 lab=ib8}
C {lab_pin.sym} 1220 400 0 0 {name=l72 lab=vcc}
T {same unit as MP3, 20 uA} 1230 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 400 0 0 {name=MO9 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l73 lab=vcc}
C {lab_pin.sym} 1420 400 0 0 {name=l74 lab=pg}
C {lab_pin.sym} 1460 430 0 0 {name=l75 lab=ib9}
C {lab_pin.sym} 1460 400 0 0 {name=l76 lab=vcc}
T {same unit as MP3, 20 uA} 1470 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 400 0 0 {name=MO10 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l77 lab=vcc}
C {lab_pin.sym} 1660 400 0 0 {name=l78 lab=pg}
C {lab_pin.sym} 1700 430 0 0 {name=l79 lab=ib10}
C {lab_pin.sym} 1700 400 0 0 {name=l80 lab=vcc}
T {same unit as MP3, 20 uA} 1710 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MO11 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l81 lab=vcc}
C {lab_pin.sym} -20 600 0 0 {name=l82 lab=pg}
C {lab_pin.sym} 20 630 0 0 {name=l83 lab=ib11}
C {lab_pin.sym} 20 600 0 0 {name=l84 lab=vcc}
T {same unit as MP3, 20 uA} 30 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 600 0 0 {name=MO12 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=l85 lab=vcc}
C {lab_pin.sym} 220 600 0 0 {name=l86 lab=pg}
C {lab_pin.sym} 260 630 0 0 {name=l87 lab=ib12}
C {lab_pin.sym} 260 600 0 0 {name=l88 lab=vcc}
T {same unit as MP3, 20 uA} 270 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 600 0 0 {name=MO13 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l89 lab=vcc}
C {lab_pin.sym} 460 600 0 0 {name=l90 lab=pg}
C {lab_pin.sym} 500 630 0 0 {name=l91 lab=ib13}
C {lab_pin.sym} 500 600 0 0 {name=l92 lab=vcc}
T {same unit as MP3, 20 uA} 510 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 600 0 0 {name=MSD l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=lMSDs lab=vcc}
C {lab_pin.sym} 700 600 0 0 {name=lMSDg lab=c1}
C {lab_pin.sym} 740 630 0 0 {name=lMSDd lab=q}
C {lab_pin.sym} 740 600 0 0 {name=lMSDb lab=vcc}
T {half the Q1 current} 750 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 600 0 0 {name=MWD l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=lMWDd lab=q}
C {lab_pin.sym} 940 600 0 0 {name=lMWDg lab=q}
C {lab_pin.sym} 980 630 0 0 {name=lMWDs lab=gnd}
C {lab_pin.sym} 980 600 0 0 {name=lMWDb lab=gnd}
T {diode for the sense current} 990 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=lMN1d lab=sd}
C {lab_pin.sym} 1180 600 0 0 {name=lMN1g lab=q}
C {lab_pin.sym} 1220 630 0 0 {name=lMN1s lab=gnd}
C {lab_pin.sym} 1220 600 0 0 {name=lMN1b lab=gnd}
T {sinks half the Q1 current from sd} 1230 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 600 0 0 {name=MSU l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 0 {name=lMSUs lab=vcc}
C {lab_pin.sym} 1420 600 0 0 {name=lMSUg lab=pg}
C {lab_pin.sym} 1460 630 0 0 {name=lMSUd lab=sd}
C {lab_pin.sym} 1460 600 0 0 {name=lMSUb lab=vcc}
T {a quarter of the output current into sd} 1470 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 600 0 0 {name=MS2 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=lMS2s lab=vcc}
C {lab_pin.sym} 1660 600 0 0 {name=lMS2g lab=gnd}
C {lab_pin.sym} 1700 630 0 0 {name=lMS2d lab=sd}
C {lab_pin.sym} 1700 600 0 0 {name=lMS2b lab=vcc}
T {under 1 uA, holds sd high with the core off} 1710 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CS model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=lCSa lab=vcc}
C {lab_pin.sym} 0 830 0 0 {name=lCSb lab=sd}
T {0.1 pF, sd follows a 2 ns ramp} 30 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 800 0 0 {name=MR l=1u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=lMRs lab=vcc}
C {lab_pin.sym} 220 800 0 0 {name=lMRg lab=pg}
C {lab_pin.sym} 260 830 0 0 {name=lMRd lab=w}
C {lab_pin.sym} 260 800 0 0 {name=lMRb lab=vcc}
T {4 output units, replica of the outputs} 270 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 800 0 0 {name=MSK l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=lMSKd lab=pg}
C {lab_pin.sym} 460 800 0 0 {name=lMSKg lab=pg}
C {lab_pin.sym} 500 830 0 0 {name=lMSKs lab=w}
C {lab_pin.sym} 500 800 0 0 {name=lMSKb lab=gnd}
T {pulls pg down only, never up} 510 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 800 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=lMS3d lab=w}
C {lab_pin.sym} 700 800 0 0 {name=lMS3g lab=sd}
C {lab_pin.sym} 740 830 0 0 {name=lMS3s lab=gnd}
C {lab_pin.sym} 740 800 0 0 {name=lMS3b lab=gnd}
T {sink, off once MR carries its current} 750 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 800 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 960 770 0 0 {name=lCW1a lab=pg}
C {lab_pin.sym} 960 830 0 0 {name=lCW1b lab=gnd}
T {wire, gate line to 20 gates} 990 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 800 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=lCW2a lab=bt}
C {lab_pin.sym} 1200 830 0 0 {name=lCW2b lab=gnd}
T {wire, core bases} 1230 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 800 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1440 770 0 0 {name=lCW3a lab=sd}
C {lab_pin.sym} 1440 830 0 0 {name=lCW3b lab=gnd}
T {wire, start-up sense} 1470 840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 800 0 0 {name=QG model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1700 770 0 0 {name=lQGc lab=gc}
C {lab_pin.sym} 1660 800 0 0 {name=lQGb lab=e}
C {lab_pin.sym} 1700 830 0 0 {name=lQGe lab=gnd}
C {lab_pin.sym} 1700 800 0 0 {name=lQGs lab=gnd}
T {latch guard: e is 0.37 V designed, 0.77 V latched (100 C)} 1710 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RG w=0.5e-6 l=38.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=lRGa lab=bt}
C {lab_pin.sym} 0 1030 0 0 {name=lRGb lab=gc}
T {20 k, caps the guard current near 70 uA} 30 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 1000 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 240 970 0 0 {name=lCW4a lab=gc}
C {lab_pin.sym} 240 1030 0 0 {name=lCW4b lab=gnd}
T {wire, guard} 270 1040 0 0 0.2 0.2 {}
