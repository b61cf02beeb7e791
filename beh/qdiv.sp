* Behavioural quadrature divider
.subckt qdiv ck_p ck_n i_p i_n q_p q_n ib vcc gnd

* Load the bias input
Rib ib gnd 40k

* Decode the clock
Bclock clock gnd V=0.5+0.5*tanh(v(ck_p,ck_n)/0.03)

* Track the inverted slave while ck is low
Bmaster gnd master I=1m*((1-v(clock))*tanh(-v(slave)/0.1)+v(clock)*tanh(v(master)/0.3))
Rmaster master gnd 1k
Cmaster master gnd 15f

* Track the master while ck is high. The small offset keeps the divider
* from resting at its metastable point after the operating point.
Bslave gnd slave I=1m*(v(clock)*tanh(v(master)/0.1)+(1-v(clock))*tanh((v(slave)+0.01)/0.3))
Rslave slave gnd 1k
Cslave slave gnd 15f

* Drive i from the master
Itail_ip i_p gnd 0.3m
Itail_in i_n gnd 0.3m
Gsteer_i i_n i_p master gnd 0.3m
Rload_ip vcc i_p 500
Rload_in vcc i_n 500
Cload_ip i_p vcc 27f
Cload_in i_n vcc 27f

* Drive q from the slave
Itail_qp q_p gnd 0.3m
Itail_qn q_n gnd 0.3m
Gsteer_q q_n q_p slave gnd 0.3m
Rload_qp vcc q_p 500
Rload_qn vcc q_n 500
Cload_qp q_p vcc 27f
Cload_qn q_n vcc 27f

* Draw the rest of the supply current
Irest vcc gnd 0.4m

.ends qdiv
