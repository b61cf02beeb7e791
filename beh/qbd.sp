* Behavioural boundary detector
.subckt qbd vc_p vc_n hi lo ib vcc vdd gnd

* Load the bias input
Rib ib gnd 40k

* Set the thermal voltage
Bthermal thermal gnd V=8.617333e-5*(temper+273.15)

* Latch hi at ln(799) VT, release at ln(399) VT (slot X at 0.125% and 0.25%)
Bhi_state gnd hi_state I=1m*(0.5+0.5*tanh((v(vc_p,vc_n)-(ln(799)-(ln(799)-ln(399))*v(hi_state))*v(thermal))/0.1m))
Rhi_state hi_state gnd 1k
Chi_state hi_state gnd 10f

* Latch lo on the negative side
Blo_state gnd lo_state I=1m*(0.5+0.5*tanh((v(vc_n,vc_p)-(ln(799)-(ln(799)-ln(399))*v(lo_state))*v(thermal))/0.1m))
Rlo_state lo_state gnd 1k
Clo_state lo_state gnd 10f

* Drive the CMOS outputs
Bhi hi_drive gnd V=v(vdd,gnd)*v(hi_state)
Blo lo_drive gnd V=v(vdd,gnd)*v(lo_state)
Rhi hi_drive hi 1k
Rlo lo_drive lo 1k
Chi hi gnd 14f
Clo lo gnd 14f

* Draw the supply current
Isupply vcc gnd 0.43m

.ends qbd
