* Behavioural bias
.subckt bias vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 vcc gnd

* Set the bandgap output
Bref ref gnd V=min(1.2, max(v(vcc,gnd)-0.3, 0))
Rref ref vbg 1k

* Draw the core current
Icore vcc gnd 0.4m

* Source the tail references. The outputs are ideal sources with 10 MOhm of
* output resistance, so every output must be loaded.
Iib0 vcc ib0 20u
Rib0 vcc ib0 10Meg
Iib1 vcc ib1 20u
Rib1 vcc ib1 10Meg
Iib2 vcc ib2 20u
Rib2 vcc ib2 10Meg
Iib3 vcc ib3 20u
Rib3 vcc ib3 10Meg
Iib4 vcc ib4 20u
Rib4 vcc ib4 10Meg
Iib5 vcc ib5 20u
Rib5 vcc ib5 10Meg
Iib6 vcc ib6 20u
Rib6 vcc ib6 10Meg
Iib7 vcc ib7 20u
Rib7 vcc ib7 10Meg
Iib8 vcc ib8 20u
Rib8 vcc ib8 10Meg
Iib9 vcc ib9 20u
Rib9 vcc ib9 10Meg
Iib10 vcc ib10 20u
Rib10 vcc ib10 10Meg
Iib11 vcc ib11 20u
Rib11 vcc ib11 10Meg
Iib12 vcc ib12 20u
Rib12 vcc ib12 10Meg
Iib13 vcc ib13 20u
Rib13 vcc ib13 10Meg

.ends bias
