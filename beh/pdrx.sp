* Behavioural sampling receiver
.subckt pdrx d_p d_n ck_p ck_n q_p q_n ib vcc gnd

* Load the bias input
Rib ib gnd 40k

* Decode the clock
Bclock clock gnd V=0.5+0.5*tanh(v(ck_p,ck_n)/0.03)

* Track d while ck is low
Bmaster gnd master I=1m*((1-v(clock))*tanh(v(d_p,d_n)/0.05)+v(clock)*tanh(v(master)/0.3))
Rmaster master gnd 1k
Cmaster master gnd 5f

* Track the master while ck is high
Bslave gnd slave I=1m*(v(clock)*tanh(v(master)/0.1)+(1-v(clock))*tanh(v(slave)/0.3))
Rslave slave gnd 1k
Cslave slave gnd 10f

* Drive q from the slave
Itail_p q_p gnd 0.3m
Itail_n q_n gnd 0.3m
Gsteer q_n q_p slave gnd 0.3m
Rload_p vcc q_p 500
Rload_n vcc q_n 500
Cload_p q_p vcc 27f
Cload_n q_n vcc 27f

* Draw the rest of the supply current
Irest vcc gnd 0.6m

.ends pdrx
