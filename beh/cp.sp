* Behavioural charge pump
.subckt cp up_p up_n pol pol_b turbo turbo_b hold hold_b vc_p vc_n ib vcc gnd

* Load the bias input
Rib ib gnd 40k

* Decode direction, gear and hold
Bdirection direction gnd V=-tanh(v(up_p,up_n)/0.05)*tanh(v(pol,pol_b)/0.05)
Bgear gear gnd V=5.5+4.5*tanh(v(turbo,turbo_b)/0.05)
Brun run gnd V=0.5-0.5*tanh(v(hold,hold_b)/0.05)

* Pump each side at 0.24 mV/ns a gear step. Outward charging falls off
* as the square of the excursion, so each side clamps at 0.15 V without
* winding up.
Bpump_p gnd vc_p I=0.24u*v(gear)*v(run)*v(direction)*(1-min((v(vc_p,cm)/0.15)^2,1)*u(v(direction)*v(vc_p,cm)))
Bpump_n gnd vc_n I=-0.24u*v(gear)*v(run)*v(direction)*(1-min((v(vc_n,cm)/0.15)^2,1)*u(-v(direction)*v(vc_n,cm)))
Cside_n vc_n gnd 1p

* Hold vc_p on a capacitor named as the cell's, so a deck's preset of its inner plate applies
xc1 vc_p gnd pumpcap

* Leak toward the 1.45 V common mode
Vcm cm gnd 1.45
Rleak_p vc_p cm 20Meg
Rleak_n vc_n cm 20Meg

* Restore the common mode within about 10 ns, as the diode loads do,
* so a run that starts from zero reaches it before the loop acts
Bcm_p gnd vc_p I=(1.45-(v(vc_p)+v(vc_n))/2)/10k
Bcm_n gnd vc_n I=(1.45-(v(vc_p)+v(vc_n))/2)/10k

* Draw the supply current
Isupply vcc gnd 0.2m

.ends cp

.subckt pumpcap plate gnd
Rseries plate 1 1
C1 1 gnd 1p
.ends pumpcap
