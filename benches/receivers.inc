* receivers: the data receivers' clock inputs on ckout, with their wire

* one receiver's clock input stage
* The followers and the four clock pairs they drive run at pdrx's own currents, with
* the pairs' collectors held where the latches' emitters sit. The latches above them
* barely load ckout, and leaving them out saves a fifth of the whole deck's run time.
.subckt rxclock ck_p ck_n vcc gnd
xq1 vcc ck_p ckf_p gnd npn13G2 Nx=1
xq2 vcc ck_n ckf_n gnd npn13G2 Nx=1
xq3 emitters ckf_n tm gnd npn13G2 Nx=1
xq4 emitters ckf_p tm gnd npn13G2 Nx=1
xq9 emitters ckf_p ts gnd npn13G2 Nx=1
xq10 emitters ckf_n ts gnd npn13G2 Nx=1
vemitters emitters gnd 1.6
ifp ckf_p gnd 160u
ifn ckf_n gnd 160u
itm tm gnd 400u
its ts gnd 400u
xcfp ckf_p gnd cparasitic C=10f
xcfn ckf_n gnd cparasitic C=10f
.ends rxclock

* eight receivers and 150 fF of wire a side
.subckt receivers ck_p ck_n vcc gnd
xw_rxp ck_p gnd cparasitic C=150f
xw_rxn ck_n gnd cparasitic C=150f
xrx0 ck_p ck_n vcc gnd rxclock
xrx1 ck_p ck_n vcc gnd rxclock
xrx2 ck_p ck_n vcc gnd rxclock
xrx3 ck_p ck_n vcc gnd rxclock
xrx4 ck_p ck_n vcc gnd rxclock
xrx5 ck_p ck_n vcc gnd rxclock
xrx6 ck_p ck_n vcc gnd rxclock
xrx7 ck_p ck_n vcc gnd rxclock
.ends receivers
