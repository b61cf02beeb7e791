* Behavioural XOR
.subckt xor a_p a_n b_p b_n out_p out_n ib vcc gnd

* Load the bias input
Rib ib gnd 40k

* Compare the signs of a and b
Bsteer steer gnd V=-tanh(v(a_p,a_n)/0.05)*tanh(v(b_p,b_n)/0.05)

* Steer the tail into the loads
Itail_p out_p gnd 0.3m
Itail_n out_n gnd 0.3m
Gsteer out_n out_p steer gnd 0.3m
Rload_p vcc out_p 500
Rload_n vcc out_n 500
Cload_p out_p vcc 27f
Cload_n out_n vcc 27f

* Draw the rest of the supply current
Irest vcc gnd 0.2m

.ends xor
