* Behavioural clock amplifier
.subckt clkamp in_p in_n dcc_p dcc_n out_p out_n duty_hi duty_lo ib vcc vdd gnd

* Load the bias input
Rib ib gnd 40k

* Amplify into the internal node
Bfirst first gnd V=tanh(v(in_p,in_n)/0.05)
Rmid first mid 1k
Cmid mid gnd 30f

* Shift the threshold by the offset port
Bsteer steer gnd V=tanh((v(mid)-2.4*v(dcc_p,dcc_n))/0.05)

* Steer the tail into the loads
Itail_p out_p gnd 0.3m
Itail_n out_n gnd 0.3m
Gsteer out_n out_p steer gnd 0.3m
Rload_p vcc out_p 500
Rload_n vcc out_n 500
Cload_p out_p vcc 27f
Cload_n out_n vcc 27f

* Average the first stage
Raverage first average 10k
Caverage average gnd 1p

* Compare at 56.5 and 43.5 percent
Bhi hi_drive gnd V=v(vdd,gnd)*(0.5+0.5*tanh((v(average)-0.13)/5m))
Blo lo_drive gnd V=v(vdd,gnd)*(0.5+0.5*tanh((-0.13-v(average))/5m))
Rhi hi_drive duty_hi 1k
Rlo lo_drive duty_lo 1k
Chi duty_hi gnd 14f
Clo duty_lo gnd 14f

* Draw the rest of the supply current
Irest vcc gnd 0.7m

.ends clkamp
