* Behavioural CML to CMOS converter
.subckt cml2cmos in_p in_n out clk_ok ib vcc vdd gnd

* Load the bias input
Rib ib gnd 40k

* Compare the inputs
Bcompare compare gnd V=0.5+0.5*tanh(v(in_p,in_n)/0.02)
Rdecision compare decision 1k
Cdecision decision gnd 20f

* Drive the CMOS output
Bout out_drive gnd V=v(vdd,gnd)*v(decision)
Rout out_drive out 1k
Cout out gnd 14f

* Detect transitions against a 100 ps lag
Rlag decision lag 10k
Clag lag gnd 10f

* Hold the peak with a 40 ns leak
Bpeak gnd peak I=20m*max(min(2*abs(v(decision)-v(lag)),1)-v(peak),0)
Cpeak peak gnd 1p
Rpeak peak gnd 40k

* Drive clk_ok
Bok ok_drive gnd V=v(vdd,gnd)*(0.5+0.5*tanh((v(peak)-0.5)/0.02))
Rok ok_drive clk_ok 1k
Cok clk_ok gnd 14f

* Draw the supply current
Isupply vcc gnd 0.3m

.ends cml2cmos
