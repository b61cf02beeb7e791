* Two-level netlist for the npn walk

* inner pair with its own tail
.subckt pair in_p in_n out_p out_n ib vcc gnd w=1
XQ1 out_n in_p tail gnd npn13G2 Nx=1
XQ2 out_p in_n tail gnd
+ npn13G2 Nx=1
XR1 vcc out_p gnd rppd w=1e-6 l=2e-6 body=gnd b=0 m=1
XR2 vcc out_n gnd rppd w=1e-6 l=2e-6 body=gnd b=0 m=1
XM1 tail ib gnd gnd sg13_hv_nmos w=4u l=1u ng=1 m=4
.ends pair

* followers, a diode reference and the pair
.subckt stage ck_p ck_n q_p q_n ib vcc gnd
XQ1 vcc ck_p f_p gnd npn13G2 Nx=1
XQ2 vcc ck_n f_n gnd npn13G2
+ Nx=1
XQ3 ref ref gnd gnd npn13G2 Nx=1
XM1 f_p ib gnd gnd sg13_hv_nmos w=4u l=1u ng=1 m=2
XM2 f_n ib gnd gnd sg13_hv_nmos w=4u l=1u ng=1 m=2
xb f_p f_n q_p q_n ib vcc gnd pair w=2
xw_fp f_p gnd cparasitic C=10f
.ends stage

* top in the port order of the deck
.subckt cowmix ckin_p ckin_n ckref_p ckref_n ckout_p ckout_n
+ clk pd hi lo clk_ok duty_hi duty_lo rng1_hi rng1_lo rng2_hi rng2_lo
+ sel_i sel_i_b sel_q sel_q_b pol pol_b turbo turbo_b hold hold_b
+ vc_p vc_n vbg vcc vdd gnd
XQ1 vcc vbg ib0 gnd npn13G2 Nx=1
xa ckin_p ckin_n mid_p mid_n ib0 vcc gnd stage
xc mid_p mid_n ckout_p ckout_n ib0 vcc gnd
+ stage
xw_midp mid_p gnd cparasitic C=20f
.ends cowmix
