* Behavioural output buffer
.subckt outbuf in_p in_n dcc_p dcc_n out_p out_n ib vcc gnd

* Load the bias input
Rib ib gnd 40k

* Amplify into the internal node
Bfirst first gnd V=tanh(v(in_p,in_n)/0.05)
Rmid first mid 1k
Cmid mid gnd 30f

* Shift the threshold by the offset port
Bsteer steer gnd V=tanh((v(mid)-2.4*v(dcc_p,dcc_n))/0.05)

* Steer the tail into the loads
Itail_p out_p gnd 1m
Itail_n out_n gnd 1m
Gsteer out_n out_p steer gnd 1m
Rload_p vcc out_p 150
Rload_n vcc out_n 150
Cload_p out_p vcc 90f
Cload_n out_n vcc 90f

* Draw the rest of the supply current
Irest vcc gnd 0.4m

.ends outbuf
