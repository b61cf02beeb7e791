* qbd boundary detector testbench

.option method=trap

* supplies and bias
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_logic}
vbias bias_supply 0 {vdd}
iib bias_supply ib 20u

* slow control triangle, -300 mV to +300 mV and back, around 1.45 V, then a
* turbo-speed ramp of 5 mV/ns from -300 mV to +300 mV
vcm cm 0 1.45
vdiff diff 0 pwl(0 -0.3 0.5u -0.3 10.5u 0.3 20.5u -0.3 20.7u -0.3 20.82u 0.3)
bvcp drive_p 0 v = v(cm) + v(diff) / 2
bvcn drive_n 0 v = v(cm) - v(diff) / 2
rvcp drive_p vc_p 1k
rvcn drive_n vc_n 1k

xdut vc_p vc_n hi lo ib vcc vdd 0 qbd

* logic inputs on hi and lo, estimated as wire load
xload_hi hi 0 cparasitic c=10f
xload_lo lo 0 cparasitic c=10f

* control voltage at the pins and thermal voltage at the corner
bvc vc 0 v = v(vc_p) - v(vc_n)
bvt vt 0 v = 1.380649e-23 * (temper + 273.15) / 1.602176634e-19
bhalf half 0 v = v(vdd) / 2

* cap the step at 2 ns to resolve the comparator edges
.tran 0.5n 20.9u 0 2n

.control
set noaskquit
run
echo "qbd: triangle done, measuring edges"

* preset the edge times, so an edge that is not found reads -1
let t_hi_on = -1
let t_hi_off = -1
let t_lo_on = -1
let t_lo_off = -1
let t_fast_cross = -1
let t_fast_hi = -1
meas tran vt_v find v(vt) at=1u
meas tran t_hi_on when v(hi)=v(half) rise=1
meas tran t_hi_off when v(hi)=v(half) fall=1
meas tran t_lo_off when v(lo)=v(half) fall=1
meas tran t_lo_on when v(lo)=v(half) rise=1
meas tran icc avg i(vcc) from=5u to=6u

* print only edges that were found
if (t_hi_on > 0)
  meas tran hi_on find v(vc) at=t_hi_on
  let hi_on_mv = 1000 * hi_on
  let hi_on_w_pct = 100 / (1 + exp(hi_on / vt_v))
  print hi_on_mv hi_on_w_pct
else
  echo "qbd: hi never asserted"
end
if (t_hi_off > 0)
  meas tran hi_off find v(vc) at=t_hi_off
  let hi_off_mv = 1000 * hi_off
  let hi_off_w_pct = 100 / (1 + exp(hi_off / vt_v))
  print hi_off_mv hi_off_w_pct
else
  echo "qbd: hi never released"
end
if (t_lo_on > 0)
  meas tran lo_on find v(vc) at=t_lo_on
  let lo_on_mv = 1000 * lo_on
  let lo_on_w_pct = 100 / (1 + exp(-lo_on / vt_v))
  print lo_on_mv lo_on_w_pct
else
  echo "qbd: lo never asserted"
end
if (t_lo_off > 0)
  meas tran lo_off find v(vc) at=t_lo_off
  let lo_off_mv = 1000 * lo_off
  let lo_off_w_pct = 100 / (1 + exp(-lo_off / vt_v))
  print lo_off_mv lo_off_w_pct
else
  echo "qbd: lo never released"
end
* assert lag on the fast ramp, from vc crossing the 0.25% point
meas tran t_fast_cross when v(vc)=0.155 rise=1 from=20.7u
meas tran t_fast_hi when v(hi)=v(half) rise=2
if (t_fast_cross > 0 & t_fast_hi > 0)
  let hi_lag_ns = 1e9 * (t_fast_hi - t_fast_cross)
  print hi_lag_ns
else
  echo "qbd: hi missed the fast ramp"
end

let icc_ma = -1000 * icc
print icc_ma
.endc

.end
