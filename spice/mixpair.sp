* mixpair: two phase mixers and the XOR

.subckt mixpair i_p i_n q_p q_n sel_i sel_i_b sel_q sel_q_b vc_p vc_n out_p out_n ib_a ib_b ib_x vcc gnd

* mix J from I and Q
xa i_p i_n q_p q_n sel_i sel_i_b sel_q sel_q_b vc_p vc_n j_p j_n ib_a vcc gnd mixer

* mix K from Q and I, with sel_q inverted so K lags J by 90 degrees
xb q_p q_n i_p i_n sel_i sel_i_b sel_q_b sel_q vc_p vc_n k_p k_n ib_b vcc gnd mixer

* restore full rate
xx j_p j_n k_p k_n out_p out_n ib_x vcc gnd xor

* add estimated wire loads
xwip i_p gnd cparasitic C=10f
xwin i_n gnd cparasitic C=10f
xwqp q_p gnd cparasitic C=10f
xwqn q_n gnd cparasitic C=10f
xwjp j_p gnd cparasitic C=10f
xwjn j_n gnd cparasitic C=10f
xwkp k_p gnd cparasitic C=10f
xwkn k_n gnd cparasitic C=10f

.ends mixpair
