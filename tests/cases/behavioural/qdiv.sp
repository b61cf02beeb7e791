Quadrature divider sense
.param vdd=2.5 vdd_logic=1.2
.include ../../../beh/qdiv.sp
.option method=trap noinit

* Power the cell and feed its bias
Vvcc vcc 0 {vdd}
Iib 0 ib 20u

* Drive the clock at 2.4 GHz, rising crossings at 20 ps + k 416.7 ps
Vck_p cks_p 0 PULSE({vdd-0.3} {vdd} 0 40p 40p 168.3p 416.7p)
Vck_n cks_n 0 PULSE({vdd} {vdd-0.3} 0 40p 40p 168.3p 416.7p)
Rck_p cks_p ck_p 50
Rck_n cks_n ck_n 50

xdut ck_p ck_n i_p i_n q_p q_n ib vcc 0 qdiv

.control
tran 1p 10n 0 8.33p
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)

* Find an i period and the next q edge
meas tran ti1 when vi=0 rise=1 td=5n
meas tran ti2 when vi=0 rise=2 td=5n
meas tran tq when vq=0 rise=1 td=$&ti1
let period_ps = (ti2 - ti1)*1e12
let lag_ps = (tq - ti1)*1e12
let after_rise_ps = (tq - 20p)*1e12 - 416.7*floor((tq - 20p)/416.7p)
echo "period_ps = $&period_ps"
echo "lag_ps = $&lag_ps"
echo "after_rise_ps = $&after_rise_ps"

meas tran supply avg i(vvcc) from=1n to=10n
let supply_ma = -supply*1e3
echo "supply_ma = $&supply_ma"
echo "bus_cycles = 24"
rusage trantime
.endc
.end
