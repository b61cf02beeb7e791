v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=in_p}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=in_n}
C {opin.sym} -300 -320 0 0 {name=p3 lab=out}
C {opin.sym} -300 -280 0 0 {name=p4 lab=clk_ok}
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
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -30 0 0 {name=l104 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 240 0 0 0 {name=l105 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 280 30 0 0 {name=l106 sig_type=std_logic lab=drop_p}
C {lab_pin.sym} 280 0 0 0 {name=l107 sig_type=std_logic lab=gnd}
T {diode, first Vbe of the shift} 305 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -30 0 0 {name=l108 sig_type=std_logic lab=drop_p}
C {lab_pin.sym} 500 0 0 0 {name=l109 sig_type=std_logic lab=drop_p}
C {lab_pin.sym} 540 30 0 0 {name=l110 sig_type=std_logic lab=shift_p}
C {lab_pin.sym} 540 0 0 0 {name=l111 sig_type=std_logic lab=gnd}
T {diode, second Vbe of the shift} 565 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=M2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l112 sig_type=std_logic lab=shift_p}
C {lab_pin.sym} 760 0 0 0 {name=l113 sig_type=std_logic lab=ib}
C {lab_pin.sym} 800 30 0 0 {name=l114 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 800 0 0 0 {name=l115 sig_type=std_logic lab=gnd}
T {sink 40 uA, 25 ps at the shifted node} 825 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l116 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1020 0 0 0 {name=l117 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1060 30 0 0 {name=l118 sig_type=std_logic lab=drop_n}
C {lab_pin.sym} 1060 0 0 0 {name=l119 sig_type=std_logic lab=gnd}
T {diode, first Vbe of the shift} 1085 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l120 sig_type=std_logic lab=drop_n}
C {lab_pin.sym} 1280 0 0 0 {name=l121 sig_type=std_logic lab=drop_n}
C {lab_pin.sym} 1320 30 0 0 {name=l122 sig_type=std_logic lab=shift_n}
C {lab_pin.sym} 1320 0 0 0 {name=l123 sig_type=std_logic lab=gnd}
T {diode, second Vbe of the shift} 1345 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=M3 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l124 sig_type=std_logic lab=shift_n}
C {lab_pin.sym} 1540 0 0 0 {name=l125 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1580 30 0 0 {name=l126 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1580 0 0 0 {name=l127 sig_type=std_logic lab=gnd}
T {sink 40 uA, 25 ps at the shifted node} 1605 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 0 0 0 {name=M4 l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l128 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1800 0 0 0 {name=l129 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1840 30 0 0 {name=l130 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1840 0 0 0 {name=l131 sig_type=std_logic lab=gnd}
T {10 uA into the vdd side} 1865 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l133 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 230 0 0 {name=l134 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 200 0 0 {name=l135 sig_type=std_logic lab=vdd}
T {pmos bias diode} 45 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 200 0 0 {name=l137 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 280 230 0 0 {name=l138 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 280 200 0 0 {name=l139 sig_type=std_logic lab=vdd}
T {copy 10 uA} 305 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l140 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 500 200 0 0 {name=l141 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 230 0 0 {name=l142 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 200 0 0 {name=l143 sig_type=std_logic lab=gnd}
T {nmos bias diode} 565 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=M8 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l144 sig_type=std_logic lab=tail}
C {lab_pin.sym} 760 200 0 0 {name=l145 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 800 230 0 0 {name=l146 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 800 200 0 0 {name=l147 sig_type=std_logic lab=gnd}
T {comparator tail 80 uA} 825 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l148 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1020 200 0 0 {name=l149 sig_type=std_logic lab=shift_p}
C {lab_pin.sym} 1060 230 0 0 {name=l150 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 200 0 0 {name=l151 sig_type=std_logic lab=gnd}
T {input pair} 1085 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l152 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1280 200 0 0 {name=l153 sig_type=std_logic lab=shift_n}
C {lab_pin.sym} 1320 230 0 0 {name=l154 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1320 200 0 0 {name=l155 sig_type=std_logic lab=gnd}
T {input pair} 1345 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 200 0 0 {name=l157 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1580 230 0 0 {name=l158 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1580 200 0 0 {name=l159 sig_type=std_logic lab=vdd}
T {mirror load} 1605 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 200 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 200 0 0 {name=l161 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1840 230 0 0 {name=l162 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1840 200 0 0 {name=l163 sig_type=std_logic lab=vdd}
T {mirror load, xb rises with in_p} 1865 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M13 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l165 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 430 0 0 {name=l166 sig_type=std_logic lab=outb}
C {lab_pin.sym} 20 400 0 0 {name=l167 sig_type=std_logic lab=vdd}
T {inverter, threshold sets the duty} 45 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=M14 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l168 sig_type=std_logic lab=outb}
C {lab_pin.sym} 240 400 0 0 {name=l169 sig_type=std_logic lab=xb}
C {lab_pin.sym} 280 430 0 0 {name=l170 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 400 0 0 {name=l171 sig_type=std_logic lab=gnd}
T {inverter, threshold sets the duty} 305 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 400 0 0 {name=l173 sig_type=std_logic lab=outb}
C {lab_pin.sym} 540 430 0 0 {name=l174 sig_type=std_logic lab=out}
C {lab_pin.sym} 540 400 0 0 {name=l175 sig_type=std_logic lab=vdd}
T {output inverter, drives tspc16} 565 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l176 sig_type=std_logic lab=out}
C {lab_pin.sym} 760 400 0 0 {name=l177 sig_type=std_logic lab=outb}
C {lab_pin.sym} 800 430 0 0 {name=l178 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 800 400 0 0 {name=l179 sig_type=std_logic lab=gnd}
T {output inverter, drives tspc16} 825 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l181 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1060 430 0 0 {name=l182 sig_type=std_logic lab=bucket}
C {lab_pin.sym} 1060 400 0 0 {name=l183 sig_type=std_logic lab=vdd}
T {fills the bucket while out is high} 1085 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l184 sig_type=std_logic lab=bucket}
C {lab_pin.sym} 1280 400 0 0 {name=l185 sig_type=std_logic lab=out}
C {lab_pin.sym} 1320 430 0 0 {name=l186 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1320 400 0 0 {name=l187 sig_type=std_logic lab=vdd}
T {empties the bucket into hold while out is low} 1345 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 400 0 0 {name=C1 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 370 0 0 {name=l188 sig_type=std_logic lab=bucket}
C {lab_pin.sym} 1560 430 0 0 {name=l189 sig_type=std_logic lab=gnd}
T {bucket 20 fF, 24 uA/V at 1.2 GHz} 1605 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 400 0 0 {name=C2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l190 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1820 430 0 0 {name=l191 sig_type=std_logic lab=gnd}
T {hold 200 fF} 1865 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M19 l=2u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l192 sig_type=std_logic lab=hold}
C {lab_pin.sym} -20 600 0 0 {name=l193 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 630 0 0 {name=l194 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 600 0 0 {name=l195 sig_type=std_logic lab=gnd}
T {leak about 3 uA, sets the fall time} 45 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=M20 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 600 0 0 {name=l197 sig_type=std_logic lab=hold}
C {lab_pin.sym} 280 630 0 0 {name=l198 sig_type=std_logic lab=okb}
C {lab_pin.sym} 280 600 0 0 {name=l199 sig_type=std_logic lab=vdd}
T {slow inverter, threshold near vdd/2} 305 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=M21 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l200 sig_type=std_logic lab=okb}
C {lab_pin.sym} 500 600 0 0 {name=l201 sig_type=std_logic lab=hold}
C {lab_pin.sym} 540 630 0 0 {name=l202 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 600 0 0 {name=l203 sig_type=std_logic lab=gnd}
T {slow inverter, threshold near vdd/2} 565 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 600 0 0 {name=l205 sig_type=std_logic lab=okb}
C {lab_pin.sym} 800 630 0 0 {name=l206 sig_type=std_logic lab=clk_ok}
C {lab_pin.sym} 800 600 0 0 {name=l207 sig_type=std_logic lab=vdd}
T {output inverter} 825 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l208 sig_type=std_logic lab=clk_ok}
C {lab_pin.sym} 1020 600 0 0 {name=l209 sig_type=std_logic lab=okb}
C {lab_pin.sym} 1060 630 0 0 {name=l210 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1060 600 0 0 {name=l211 sig_type=std_logic lab=gnd}
T {output inverter} 1085 540 0 0 0.2 0.2 {}
