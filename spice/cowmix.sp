* cowmix analog top

.subckt cowmix ckin_p ckin_n ckref_p ckref_n ckout_p ckout_n
+ clk pd hi lo clk_ok duty_hi duty_lo rng1_hi rng1_lo rng2_hi rng2_lo
+ sel_i sel_i_b sel_q sel_q_b pol pol_b turbo turbo_b hold hold_b
+ vc_p vc_n vbg vcc vdd gnd

* bias; the spare output is parked on vcc, where its mirror carries no current
xbias vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 vcc vcc gnd bias

* clock amplifier with its duty loop
xamp ckin_p ckin_n dcc1_p dcc1_n ck_p ck_n duty_hi duty_lo ib0 vcc vdd gnd clkamp
xdcc1 ck_p ck_n dcc1_p dcc1_n rng1_hi rng1_lo ib1 vcc vdd gnd dcccp

* quadrature divider and phase shifter
xdiv ck_p ck_n i_p i_n q_p q_n ib2 vcc gnd qdiv
xmix i_p i_n q_p q_n sel_i sel_i_b sel_q sel_q_b vc_p vc_n mx_p mx_n ib3 ib4 ib5 vcc gnd mixpair

* output buffer with its duty loop
xbuf mx_p mx_n dcc2_p dcc2_n ckout_p ckout_n ib6 vcc gnd outbuf
xdcc2 ckout_p ckout_n dcc2_p dcc2_n rng2_hi rng2_lo ib7 vcc vdd gnd dcccp

* detector and pump; up is the early decision, so q enters the pump crossed
xpd ckref_p ckref_n ckout_p ckout_n pq_p pq_n ib8 vcc gnd pdrx
xcp pq_n pq_p pol pol_b turbo turbo_b hold hold_b vc_p vc_n ib9 vcc gnd cp
xqbd vc_p vc_n hi lo ib10 vcc vdd gnd qbd

* logic side: detector decision, logic clock
xc2c_pd pq_p pq_n pd pd_ok ib11 vcc vdd gnd cml2cmos
xc2c_i i_p i_n ick clk_ok ib12 vcc vdd gnd cml2cmos
xtspc ick clk vdd gnd tspc16

* estimated wire loads
xw_ckp ck_p gnd cparasitic C=20f
xw_ckn ck_n gnd cparasitic C=20f
xw_ip i_p gnd cparasitic C=15f
xw_in i_n gnd cparasitic C=15f
xw_qp q_p gnd cparasitic C=15f
xw_qn q_n gnd cparasitic C=15f
xw_mxp mx_p gnd cparasitic C=10f
xw_mxn mx_n gnd cparasitic C=10f
xw_vcp vc_p gnd cparasitic C=20f
xw_vcn vc_n gnd cparasitic C=20f
xw_pqp pq_p gnd cparasitic C=15f
xw_pqn pq_n gnd cparasitic C=15f
xw_pd pd gnd cparasitic C=10f
xw_clk clk gnd cparasitic C=20f
.ends cowmix
