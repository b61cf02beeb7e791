Boundary detector thresholds
.param vdd=2.5 vdd_logic=1.2
.include ../../../beh/qbd.sp
.option method=trap noinit

* Power the cell and feed its bias
Vvcc vcc 0 {vdd}
Vvdd vdd 0 {vdd_logic}
Iib 0 ib 20u

* Ramp the control voltage to +200 mV, back, to -200 mV and back at 10 mV/ns
Bvc_p vc_p 0 V=1.45+v(difference)/2
Bvc_n vc_n 0 V=1.45-v(difference)/2
Vdifference difference 0 PWL(0 0 20n 0.2 40n 0 60n -0.2 80n 0)

xdut vc_p vc_n hi lo ib vcc vdd 0 qbd

.control
tran 10p 80n 0 8.33p
let vd = v(vc_p) - v(vc_n)

* Read the control voltage at each output edge, in mV
meas tran hi_on find vd when v(hi)=0.6 rise=1
meas tran hi_off find vd when v(hi)=0.6 fall=1
meas tran lo_on find vd when v(lo)=0.6 rise=1
meas tran lo_off find vd when v(lo)=0.6 fall=1
let hi_on_mv = hi_on*1e3
let hi_off_mv = hi_off*1e3
let lo_on_mv = lo_on*1e3
let lo_off_mv = lo_off*1e3
echo "hi_on_mv = $&hi_on_mv"
echo "hi_off_mv = $&hi_off_mv"
echo "lo_on_mv = $&lo_on_mv"
echo "lo_off_mv = $&lo_off_mv"

meas tran supply avg i(vvcc) from=1n to=80n
let supply_ma = -supply*1e3
echo "supply_ma = $&supply_ma"
echo "bus_cycles = 192"
rusage trantime
.endc
.end
