* Behavioural boundary detector
.subckt qbd vc_p vc_n hi lo ib vcc vdd gnd
+ params: assert_pct=0.241 release_pct=0.488 assert_lag=7.5n release_lag=4.7n

* Place each edge at its weight of the idle slot, in thermal voltages
.param assert_vt={ln((100-assert_pct)/assert_pct)}
.param release_vt={ln((100-release_pct)/release_pct)}

* Slew the lagged flags by half their swing in each lag
.param assert_rate={0.25/assert_lag}
.param release_rate={0.25/release_lag}

* Load the bias input
Rib ib gnd 40k

* Set the thermal voltage
Bthermal thermal gnd V=8.617333e-5*(temper+273.15)

* Latch hi past the assert point, release it inside the release point
Bhi_state gnd hi_state I=1m*(0.5+0.5*tanh((v(vc_p,vc_n)-({assert_vt}-({assert_vt}-{release_vt})*v(hi_state))*v(thermal))/0.02m))
Rhi_state hi_state gnd 1k
Chi_state hi_state gnd 10f

* Latch lo on the negative side
Blo_state gnd lo_state I=1m*(0.5+0.5*tanh((v(vc_n,vc_p)-({assert_vt}-({assert_vt}-{release_vt})*v(lo_state))*v(thermal))/0.02m))
Rlo_state lo_state gnd 1k
Clo_state lo_state gnd 10f

* Lag both flags. The replica's sense node is slow at the small current it
* carries near the assert point, so the rising flag lags more than the falling one.
Bhi_lag gnd hi_lag I=1p*tanh((v(hi_state)-v(hi_lag))/10m)*({assert_rate}+{release_rate}+({assert_rate}-{release_rate})*tanh((v(hi_state)-v(hi_lag))/1m))
Chi_lag hi_lag gnd 1p
Blo_lag gnd lo_lag I=1p*tanh((v(lo_state)-v(lo_lag))/10m)*({assert_rate}+{release_rate}+({assert_rate}-{release_rate})*tanh((v(lo_state)-v(lo_lag))/1m))
Clo_lag lo_lag gnd 1p

* Drive the CMOS outputs at half swing of the lagged state
Bhi hi_drive gnd V=v(vdd,gnd)*(0.5+0.5*tanh((v(hi_lag)-0.5)/50m))
Blo lo_drive gnd V=v(vdd,gnd)*(0.5+0.5*tanh((v(lo_lag)-0.5)/50m))
Rhi hi_drive hi 1k
Rlo lo_drive lo 1k
Chi hi gnd 14f
Clo lo gnd 14f

* Draw the supply current
Isupply vcc gnd 0.43m

.ends qbd
