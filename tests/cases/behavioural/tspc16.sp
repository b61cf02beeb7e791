Divide-by-16 ratio
.param vdd=2.5 vdd_logic=1.2
.include ../../../beh/tspc16.sp
.option method=trap noinit

* Power the cell
Vvdd vdd 0 {vdd_logic}

* Drive a CMOS clock at 1.2 GHz
Vclock clock 0 PULSE(0 {vdd_logic} 0 40p 40p 376.7p 833.3p)
Rclock clock in 50

xdut in out vdd 0 tspc16

.control
tran 10p 60n 0 8.33p

* Measure one output period
meas tran first when v(out)=0.6 rise=2
meas tran second when v(out)=0.6 rise=3
let ratio = (second - first)/833.3p
echo "ratio = $&ratio"

meas tran supply avg i(vvdd) from=1n to=60n
let supply_ma = -supply*1e3
echo "supply_ma = $&supply_ma"
echo "bus_cycles = 144"
rusage trantime
.endc
.end
