* Behavioural phase mixer
.subckt mixer x_p x_n y_p y_n nx nx_b ny ny_b vc_p vc_n out_p out_n ib vcc gnd

* Load the bias input
Rib ib gnd 40k

* Apply the slot signs
Bx x_signed gnd V=-tanh(v(nx,nx_b)/0.05)*tanh(v(x_p,x_n)/0.05)
By y_signed gnd V=-tanh(v(ny,ny_b)/0.05)*tanh(v(y_p,y_n)/0.05)

* Band-limit both slots with two poles of 150 ps. A weighted sum of sharp
* edges would step between the slots instead of interpolating.
Rx1 x_signed x1 1k
Cx1 x1 gnd 150f
Rx2 x1 x2 10k
Cx2 x2 gnd 15f
Ry1 y_signed y1 1k
Cy1 y1 gnd 150f
Ry2 y1 y2 10k
Cy2 y2 gnd 15f

* Weight the slots and limit
Bweight weight gnd V=1/(1+exp(-v(vc_p,vc_n)/(8.617333e-5*(temper+273.15))))
Bsteer steer gnd V=tanh(((1-v(weight))*v(x2)+v(weight)*v(y2))/0.02)

* Steer the tail into the loads
Itail_p out_p gnd 0.3m
Itail_n out_n gnd 0.3m
Gsteer out_n out_p steer gnd 0.3m
Rload_p vcc out_p 500
Rload_n vcc out_n 500
Cload_p out_p vcc 27f
Cload_n out_n vcc 27f

* Draw the rest of the supply current
Irest vcc gnd 0.7m

.ends mixer
