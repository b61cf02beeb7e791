* Behavioural duty integrator
.subckt dcccp ck_p ck_n dcc_p dcc_n rng_hi rng_lo ib vcc vdd gnd

* Load the bias input
Rib ib gnd 40k

* Pump each side at 10 mV/ns while ck is high and back while it is low.
* Outward charging falls off as the square of the excursion, so each
* side clamps at 0.15 V without winding up.
Bdirection direction gnd V=tanh(v(ck_p,ck_n)/0.05)
Bpump_p gnd dcc_p I=10u*v(direction)*(1-min((v(dcc_p,cm)/0.15)^2,1)*u(v(direction)*v(dcc_p,cm)))
Bpump_n gnd dcc_n I=-10u*v(direction)*(1-min((v(dcc_n,cm)/0.15)^2,1)*u(-v(direction)*v(dcc_n,cm)))
Cside_p dcc_p gnd 1p
Cside_n dcc_n gnd 1p

* Leak toward the 1.45 V common mode
Vcm cm gnd 1.45
Rleak_p dcc_p cm 20Meg
Rleak_n dcc_n cm 20Meg

* Flag the outer 10 percent of the range
Bhi hi_drive gnd V=v(vdd,gnd)*(0.5+0.5*tanh((v(dcc_p,dcc_n)-0.24)/2m))
Blo lo_drive gnd V=v(vdd,gnd)*(0.5+0.5*tanh((-0.24-v(dcc_p,dcc_n))/2m))
Rhi hi_drive rng_hi 1k
Rlo lo_drive rng_lo 1k
Chi rng_hi gnd 14f
Clo rng_lo gnd 14f

* Restore the common mode within about 10 ns, as the diode loads do,
* so a run that starts from zero reaches it before the loop acts
Bcm_p gnd dcc_p I=(1.45-(v(dcc_p)+v(dcc_n))/2)/10k
Bcm_n gnd dcc_n I=(1.45-(v(dcc_p)+v(dcc_n))/2)/10k

* Draw the supply current
Isupply vcc gnd 0.2m

.ends dcccp
