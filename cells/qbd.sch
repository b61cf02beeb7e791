v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=vc_p}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=vc_n}
C {opin.sym} -300 -320 0 0 {name=p3 lab=hi}
C {opin.sym} -300 -280 0 0 {name=p4 lab=lo}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=ib}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vcc}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -120 0 0 {name=p8 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l100 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l101 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l102 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 0 0 0 {name=l103 sig_type=std_logic lab=gnd}
T {ib diode} 45 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M2 l=1u w=5u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l104 sig_type=std_logic lab=tail}
C {lab_pin.sym} 240 0 0 0 {name=l105 sig_type=std_logic lab=ib}
C {lab_pin.sym} 280 30 0 0 {name=l106 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 0 0 0 {name=l107 sig_type=std_logic lab=gnd}
T {replica tail 400 uA, the mixer core tail} 305 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -30 0 0 {name=l108 sig_type=std_logic lab=col_p}
C {lab_pin.sym} 500 0 0 0 {name=l109 sig_type=std_logic lab=vc_p}
C {lab_pin.sym} 540 30 0 0 {name=l110 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 0 0 0 {name=l111 sig_type=std_logic lab=gnd}
T {mixer control device at its own 400 uA, no degeneration} 565 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 -30 0 0 {name=l112 sig_type=std_logic lab=col_n}
C {lab_pin.sym} 760 0 0 0 {name=l113 sig_type=std_logic lab=vc_n}
C {lab_pin.sym} 800 30 0 0 {name=l114 sig_type=std_logic lab=tail}
C {lab_pin.sym} 800 0 0 0 {name=l115 sig_type=std_logic lab=gnd}
T {mixer control device at its own 400 uA, no degeneration} 825 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l116 sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 1020 0 0 0 {name=l117 sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 1060 30 0 0 {name=l118 sig_type=std_logic lab=col_p}
C {lab_pin.sym} 1060 0 0 0 {name=l119 sig_type=std_logic lab=gnd}
T {diode, small side's collector a Vbe under the ladder} 1085 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l120 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 1280 0 0 0 {name=l121 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 1320 30 0 0 {name=l122 sig_type=std_logic lab=col_n}
C {lab_pin.sym} 1320 0 0 0 {name=l123 sig_type=std_logic lab=gnd}
T {diode, small side's collector a Vbe under the ladder} 1345 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1560 0 0 0 {name=R1 w=0.5e-6 l=2.5e-6 model=rhigh body=gnd spiceprefix=X b=0 m=50}
C {lab_pin.sym} 1560 -30 0 0 {name=l124 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1560 30 0 0 {name=l125 sig_type=std_logic lab=top_p}
T {50 units in parallel, 60 mV at full tail} 1605 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1820 0 0 0 {name=R2 w=0.5e-6 l=20.3e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l126 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1820 30 0 0 {name=l127 sig_type=std_logic lab=sense_p}
T {about 390 x R1, trimmed on the mixer curve to assert at 0.24%} 1865 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R3 w=0.5e-6 l=2.5e-6 model=rhigh body=gnd spiceprefix=X b=0 m=50}
C {lab_pin.sym} 0 170 0 0 {name=l128 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 230 0 0 {name=l129 sig_type=std_logic lab=top_n}
T {50 units in parallel, 60 mV at full tail} 45 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 200 0 0 {name=R4 w=0.5e-6 l=20.3e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 170 0 0 {name=l130 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 260 230 0 0 {name=l131 sig_type=std_logic lab=sense_n}
T {about 390 x R3, trimmed on the mixer curve to assert at 0.24%} 305 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 170 0 0 {name=l132 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 500 200 0 0 {name=l133 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 540 230 0 0 {name=l134 sig_type=std_logic lab=col_p}
C {lab_pin.sym} 540 200 0 0 {name=l135 sig_type=std_logic lab=gnd}
T {takes the on-side current past the ladder, collector a Vbe under vdump} 565 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 170 0 0 {name=l136 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 760 200 0 0 {name=l137 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 800 230 0 0 {name=l138 sig_type=std_logic lab=col_n}
C {lab_pin.sym} 800 200 0 0 {name=l139 sig_type=std_logic lab=gnd}
T {takes the on-side current past the ladder, collector a Vbe under vdump} 825 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 200 0 0 {name=R5 w=0.5e-6 l=33.7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 170 0 0 {name=l140 sig_type=std_logic lab=hi}
C {lab_pin.sym} 1040 230 0 0 {name=l141 sig_type=std_logic lab=slow_hi}
T {100k, eases the step in over 2 ns} 1085 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=M5 l=0.45u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l142 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1280 200 0 0 {name=l143 sig_type=std_logic lab=slow_hi}
C {lab_pin.sym} 1320 230 0 0 {name=l144 sig_type=std_logic lab=step_p}
C {lab_pin.sym} 1320 200 0 0 {name=l145 sig_type=std_logic lab=gnd}
T {adds the step while hi, wide for 400 uA from a 1.2 V gate} 1345 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 200 0 0 {name=M6 l=1u w=5u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l146 sig_type=std_logic lab=step_p}
C {lab_pin.sym} 1540 200 0 0 {name=l147 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1580 230 0 0 {name=l148 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1580 200 0 0 {name=l149 sig_type=std_logic lab=gnd}
T {step equal to the tail, release at 2x} 1605 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1820 200 0 0 {name=R6 w=0.5e-6 l=33.7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 170 0 0 {name=l150 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1820 230 0 0 {name=l151 sig_type=std_logic lab=slow_lo}
T {100k, eases the step in over 2 ns} 1865 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M7 l=0.45u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l152 sig_type=std_logic lab=top_n}
C {lab_pin.sym} -20 400 0 0 {name=l153 sig_type=std_logic lab=slow_lo}
C {lab_pin.sym} 20 430 0 0 {name=l154 sig_type=std_logic lab=step_n}
C {lab_pin.sym} 20 400 0 0 {name=l155 sig_type=std_logic lab=gnd}
T {adds the step while lo, wide for 400 uA from a 1.2 V gate} 45 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 400 0 0 {name=M8 l=1u w=5u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l156 sig_type=std_logic lab=step_n}
C {lab_pin.sym} 240 400 0 0 {name=l157 sig_type=std_logic lab=ib}
C {lab_pin.sym} 280 430 0 0 {name=l158 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 400 0 0 {name=l159 sig_type=std_logic lab=gnd}
T {step equal to the tail, release at 2x} 305 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 400 0 0 {name=M9 l=1u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l160 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 500 400 0 0 {name=l161 sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 430 0 0 {name=l162 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 400 0 0 {name=l163 sig_type=std_logic lab=gnd}
T {5 uA into the vdd side} 565 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 400 0 0 {name=l165 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 800 430 0 0 {name=l166 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 800 400 0 0 {name=l167 sig_type=std_logic lab=vdd}
T {pmos bias diode} 825 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l169 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1060 430 0 0 {name=l170 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1060 400 0 0 {name=l171 sig_type=std_logic lab=vdd}
T {copy 5 uA} 1085 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l172 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1280 400 0 0 {name=l173 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1320 430 0 0 {name=l174 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 400 0 0 {name=l175 sig_type=std_logic lab=gnd}
T {nmos bias diode} 1345 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 400 0 0 {name=MH1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l176 sig_type=std_logic lab=H_da}
C {lab_pin.sym} 1540 400 0 0 {name=l177 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1580 430 0 0 {name=l178 sig_type=std_logic lab=H_tail}
C {lab_pin.sym} 1580 400 0 0 {name=l179 sig_type=std_logic lab=gnd}
T {hi when sense_n is above top_p} 1605 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 400 0 0 {name=MH2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l180 sig_type=std_logic lab=H_db}
C {lab_pin.sym} 1800 400 0 0 {name=l181 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 1840 430 0 0 {name=l182 sig_type=std_logic lab=H_tail}
C {lab_pin.sym} 1840 400 0 0 {name=l183 sig_type=std_logic lab=gnd}
T {hi when sense_n is above top_p} 1865 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MH3 l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l184 sig_type=std_logic lab=H_tail}
C {lab_pin.sym} -20 600 0 0 {name=l185 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 630 0 0 {name=l186 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 600 0 0 {name=l187 sig_type=std_logic lab=gnd}
T {tail 10 uA} 45 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 600 0 0 {name=RH1 w=0.5e-6 l=16.8e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 570 0 0 {name=l188 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 260 630 0 0 {name=l189 sig_type=std_logic lab=H_da}
T {50k, gain of about 5} 305 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 600 0 0 {name=RH2 w=0.5e-6 l=16.8e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 570 0 0 {name=l190 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 520 630 0 0 {name=l191 sig_type=std_logic lab=H_db}
T {50k, gain of about 5} 565 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 600 0 0 {name=QH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 570 0 0 {name=l192 sig_type=std_logic lab=H_da}
C {lab_pin.sym} 760 600 0 0 {name=l193 sig_type=std_logic lab=H_da}
C {lab_pin.sym} 800 630 0 0 {name=l194 sig_type=std_logic lab=H_ha}
C {lab_pin.sym} 800 600 0 0 {name=l195 sig_type=std_logic lab=gnd}
T {shift diode} 825 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 600 0 0 {name=QH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 570 0 0 {name=l196 sig_type=std_logic lab=H_ha}
C {lab_pin.sym} 1020 600 0 0 {name=l197 sig_type=std_logic lab=H_ha}
C {lab_pin.sym} 1060 630 0 0 {name=l198 sig_type=std_logic lab=H_sa}
C {lab_pin.sym} 1060 600 0 0 {name=l199 sig_type=std_logic lab=gnd}
T {shift diode} 1085 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 600 0 0 {name=MH4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l200 sig_type=std_logic lab=H_sa}
C {lab_pin.sym} 1280 600 0 0 {name=l201 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1320 630 0 0 {name=l202 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 600 0 0 {name=l203 sig_type=std_logic lab=gnd}
T {shift sink 2 uA} 1345 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1560 600 0 0 {name=QH3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 570 0 0 {name=l204 sig_type=std_logic lab=H_db}
C {lab_pin.sym} 1540 600 0 0 {name=l205 sig_type=std_logic lab=H_db}
C {lab_pin.sym} 1580 630 0 0 {name=l206 sig_type=std_logic lab=H_hb}
C {lab_pin.sym} 1580 600 0 0 {name=l207 sig_type=std_logic lab=gnd}
T {shift diode} 1605 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1820 600 0 0 {name=QH4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 570 0 0 {name=l208 sig_type=std_logic lab=H_hb}
C {lab_pin.sym} 1800 600 0 0 {name=l209 sig_type=std_logic lab=H_hb}
C {lab_pin.sym} 1840 630 0 0 {name=l210 sig_type=std_logic lab=H_sb}
C {lab_pin.sym} 1840 600 0 0 {name=l211 sig_type=std_logic lab=gnd}
T {shift diode} 1865 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MH5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l212 sig_type=std_logic lab=H_sb}
C {lab_pin.sym} -20 800 0 0 {name=l213 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 830 0 0 {name=l214 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 800 0 0 {name=l215 sig_type=std_logic lab=gnd}
T {shift sink 2 uA} 45 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MH6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l216 sig_type=std_logic lab=H_lt}
C {lab_pin.sym} 240 800 0 0 {name=l217 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 280 830 0 0 {name=l218 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 800 0 0 {name=l219 sig_type=std_logic lab=gnd}
T {tail 5 uA} 305 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MH7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l220 sig_type=std_logic lab=H_xa}
C {lab_pin.sym} 500 800 0 0 {name=l221 sig_type=std_logic lab=H_sa}
C {lab_pin.sym} 540 830 0 0 {name=l222 sig_type=std_logic lab=H_lt}
C {lab_pin.sym} 540 800 0 0 {name=l223 sig_type=std_logic lab=gnd}
T {lv pair} 565 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=MH8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l224 sig_type=std_logic lab=H_xb}
C {lab_pin.sym} 760 800 0 0 {name=l225 sig_type=std_logic lab=H_sb}
C {lab_pin.sym} 800 830 0 0 {name=l226 sig_type=std_logic lab=H_lt}
C {lab_pin.sym} 800 800 0 0 {name=l227 sig_type=std_logic lab=gnd}
T {lv pair} 825 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MH9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l229 sig_type=std_logic lab=H_xa}
C {lab_pin.sym} 1060 830 0 0 {name=l230 sig_type=std_logic lab=H_xa}
C {lab_pin.sym} 1060 800 0 0 {name=l231 sig_type=std_logic lab=vdd}
T {mirror load} 1085 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=MH10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 800 0 0 {name=l233 sig_type=std_logic lab=H_xa}
C {lab_pin.sym} 1320 830 0 0 {name=l234 sig_type=std_logic lab=H_xb}
C {lab_pin.sym} 1320 800 0 0 {name=l235 sig_type=std_logic lab=vdd}
T {mirror load} 1345 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 800 0 0 {name=MH11 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 800 0 0 {name=l237 sig_type=std_logic lab=H_xb}
C {lab_pin.sym} 1580 830 0 0 {name=l238 sig_type=std_logic lab=H_yb}
C {lab_pin.sym} 1580 800 0 0 {name=l239 sig_type=std_logic lab=vdd}
T {twice the load diode, no systematic offset} 1605 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 800 0 0 {name=MH12 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 770 0 0 {name=l240 sig_type=std_logic lab=H_yb}
C {lab_pin.sym} 1800 800 0 0 {name=l241 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1840 830 0 0 {name=l242 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1840 800 0 0 {name=l243 sig_type=std_logic lab=gnd}
T {second stage load 5 uA} 1865 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MH13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l245 sig_type=std_logic lab=H_yb}
C {lab_pin.sym} 20 1030 0 0 {name=l246 sig_type=std_logic lab=hi}
C {lab_pin.sym} 20 1000 0 0 {name=l247 sig_type=std_logic lab=vdd}
T {output inverter} 45 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1000 0 0 {name=MH14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l248 sig_type=std_logic lab=hi}
C {lab_pin.sym} 240 1000 0 0 {name=l249 sig_type=std_logic lab=H_yb}
C {lab_pin.sym} 280 1030 0 0 {name=l250 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 1000 0 0 {name=l251 sig_type=std_logic lab=gnd}
T {output inverter} 305 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1000 0 0 {name=ML1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l252 sig_type=std_logic lab=L_da}
C {lab_pin.sym} 500 1000 0 0 {name=l253 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 540 1030 0 0 {name=l254 sig_type=std_logic lab=L_tail}
C {lab_pin.sym} 540 1000 0 0 {name=l255 sig_type=std_logic lab=gnd}
T {lo when sense_p is above top_n} 565 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1000 0 0 {name=ML2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l256 sig_type=std_logic lab=L_db}
C {lab_pin.sym} 760 1000 0 0 {name=l257 sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 800 1030 0 0 {name=l258 sig_type=std_logic lab=L_tail}
C {lab_pin.sym} 800 1000 0 0 {name=l259 sig_type=std_logic lab=gnd}
T {lo when sense_p is above top_n} 825 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1000 0 0 {name=ML3 l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l260 sig_type=std_logic lab=L_tail}
C {lab_pin.sym} 1020 1000 0 0 {name=l261 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 1030 0 0 {name=l262 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1060 1000 0 0 {name=l263 sig_type=std_logic lab=gnd}
T {tail 10 uA} 1085 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 1000 0 0 {name=RL1 w=0.5e-6 l=16.8e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 970 0 0 {name=l264 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1300 1030 0 0 {name=l265 sig_type=std_logic lab=L_da}
T {50k, gain of about 5} 1345 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1560 1000 0 0 {name=RL2 w=0.5e-6 l=16.8e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 970 0 0 {name=l266 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1560 1030 0 0 {name=l267 sig_type=std_logic lab=L_db}
T {50k, gain of about 5} 1605 940 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1820 1000 0 0 {name=QL1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 970 0 0 {name=l268 sig_type=std_logic lab=L_da}
C {lab_pin.sym} 1800 1000 0 0 {name=l269 sig_type=std_logic lab=L_da}
C {lab_pin.sym} 1840 1030 0 0 {name=l270 sig_type=std_logic lab=L_ha}
C {lab_pin.sym} 1840 1000 0 0 {name=l271 sig_type=std_logic lab=gnd}
T {shift diode} 1865 940 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=QL2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1170 0 0 {name=l272 sig_type=std_logic lab=L_ha}
C {lab_pin.sym} -20 1200 0 0 {name=l273 sig_type=std_logic lab=L_ha}
C {lab_pin.sym} 20 1230 0 0 {name=l274 sig_type=std_logic lab=L_sa}
C {lab_pin.sym} 20 1200 0 0 {name=l275 sig_type=std_logic lab=gnd}
T {shift diode} 45 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1200 0 0 {name=ML4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l276 sig_type=std_logic lab=L_sa}
C {lab_pin.sym} 240 1200 0 0 {name=l277 sig_type=std_logic lab=ib}
C {lab_pin.sym} 280 1230 0 0 {name=l278 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 1200 0 0 {name=l279 sig_type=std_logic lab=gnd}
T {shift sink 2 uA} 305 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 1200 0 0 {name=QL3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 1170 0 0 {name=l280 sig_type=std_logic lab=L_db}
C {lab_pin.sym} 500 1200 0 0 {name=l281 sig_type=std_logic lab=L_db}
C {lab_pin.sym} 540 1230 0 0 {name=l282 sig_type=std_logic lab=L_hb}
C {lab_pin.sym} 540 1200 0 0 {name=l283 sig_type=std_logic lab=gnd}
T {shift diode} 565 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 1200 0 0 {name=QL4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 1170 0 0 {name=l284 sig_type=std_logic lab=L_hb}
C {lab_pin.sym} 760 1200 0 0 {name=l285 sig_type=std_logic lab=L_hb}
C {lab_pin.sym} 800 1230 0 0 {name=l286 sig_type=std_logic lab=L_sb}
C {lab_pin.sym} 800 1200 0 0 {name=l287 sig_type=std_logic lab=gnd}
T {shift diode} 825 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1200 0 0 {name=ML5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l288 sig_type=std_logic lab=L_sb}
C {lab_pin.sym} 1020 1200 0 0 {name=l289 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 1230 0 0 {name=l290 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1060 1200 0 0 {name=l291 sig_type=std_logic lab=gnd}
T {shift sink 2 uA} 1085 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=ML6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l292 sig_type=std_logic lab=L_lt}
C {lab_pin.sym} 1280 1200 0 0 {name=l293 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1320 1230 0 0 {name=l294 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 1200 0 0 {name=l295 sig_type=std_logic lab=gnd}
T {tail 5 uA} 1345 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=ML7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 0 {name=l296 sig_type=std_logic lab=L_xa}
C {lab_pin.sym} 1540 1200 0 0 {name=l297 sig_type=std_logic lab=L_sa}
C {lab_pin.sym} 1580 1230 0 0 {name=l298 sig_type=std_logic lab=L_lt}
C {lab_pin.sym} 1580 1200 0 0 {name=l299 sig_type=std_logic lab=gnd}
T {lv pair} 1605 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1200 0 0 {name=ML8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 0 {name=l300 sig_type=std_logic lab=L_xb}
C {lab_pin.sym} 1800 1200 0 0 {name=l301 sig_type=std_logic lab=L_sb}
C {lab_pin.sym} 1840 1230 0 0 {name=l302 sig_type=std_logic lab=L_lt}
C {lab_pin.sym} 1840 1200 0 0 {name=l303 sig_type=std_logic lab=gnd}
T {lv pair} 1865 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=ML9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l304 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l305 sig_type=std_logic lab=L_xa}
C {lab_pin.sym} 20 1430 0 0 {name=l306 sig_type=std_logic lab=L_xa}
C {lab_pin.sym} 20 1400 0 0 {name=l307 sig_type=std_logic lab=vdd}
T {mirror load} 45 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1400 0 0 {name=ML10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1400 0 0 {name=l309 sig_type=std_logic lab=L_xa}
C {lab_pin.sym} 280 1430 0 0 {name=l310 sig_type=std_logic lab=L_xb}
C {lab_pin.sym} 280 1400 0 0 {name=l311 sig_type=std_logic lab=vdd}
T {mirror load} 305 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1400 0 0 {name=ML11 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 0 {name=l312 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1400 0 0 {name=l313 sig_type=std_logic lab=L_xb}
C {lab_pin.sym} 540 1430 0 0 {name=l314 sig_type=std_logic lab=L_yb}
C {lab_pin.sym} 540 1400 0 0 {name=l315 sig_type=std_logic lab=vdd}
T {twice the load diode, no systematic offset} 565 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1400 0 0 {name=ML12 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l316 sig_type=std_logic lab=L_yb}
C {lab_pin.sym} 760 1400 0 0 {name=l317 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 800 1430 0 0 {name=l318 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 800 1400 0 0 {name=l319 sig_type=std_logic lab=gnd}
T {second stage load 5 uA} 825 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1400 0 0 {name=ML13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 0 {name=l320 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1400 0 0 {name=l321 sig_type=std_logic lab=L_yb}
C {lab_pin.sym} 1060 1430 0 0 {name=l322 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1060 1400 0 0 {name=l323 sig_type=std_logic lab=vdd}
T {output inverter} 1085 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=ML14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=l324 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1280 1400 0 0 {name=l325 sig_type=std_logic lab=L_yb}
C {lab_pin.sym} 1320 1430 0 0 {name=l326 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 1400 0 0 {name=l327 sig_type=std_logic lab=gnd}
T {output inverter} 1345 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1400 0 0 {name=R7 w=0.5e-6 l=20e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1370 0 0 {name=l328 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1560 1430 0 0 {name=l329 sig_type=std_logic lab=vdump}
T {vdump 0.2 V under vcc, dump leak under 6% at release} 1605 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1400 0 0 {name=M13 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1370 0 0 {name=l330 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 1800 1400 0 0 {name=l331 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1840 1430 0 0 {name=l332 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1840 1400 0 0 {name=l333 sig_type=std_logic lab=gnd}
T {20 uA for vdump} 1865 1340 0 0 0.2 0.2 {}
