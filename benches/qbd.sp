* qbd boundary detector thresholds against the mixer curve

.option method=trap

* supplies, vcc from a 2 ns ramp
vcc vcc 0 pwl(0 0 2n {vdd})
vccq vccq 0 pwl(0 0 2n {vdd})
vdd vdd 0 {vdd_logic}

* bias cell, one output each for qbd and the mixer, the rest into diode loads
.subckt spare a
xm a a 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
.ends spare
xbias vbg ib_qbd ib_mix ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 vcc 0 bias
xs2 ib2 spare
xs3 ib3 spare
xs4 ib4 spare
xs5 ib5 spare
xs6 ib6 spare
xs7 ib7 spare
xs8 ib8 spare
xs9 ib9 spare
xs10 ib10 spare
xs11 ib11 spare
xs12 ib12 spare
xs13 ib13 spare

* control voltage, -300 mV to +300 mV and back over 10 us each way, then a
* turbo-speed ramp of 10 mV/ns, around 1.45 V through 1 kohm per side
vcm cm 0 1.45
vdiff diff 0 pwl(0 -0.3 0.5u -0.3 10.5u 0.3 20.5u -0.3 20.7u -0.3 20.76u 0.3)
bvcp drive_p 0 v = v(cm) + v(diff) / 2
bvcn drive_n 0 v = v(cm) - v(diff) / 2
rvcp drive_p vc_p 1k
rvcn drive_n vc_n 1k

xdut vc_p vc_n hi lo ib_qbd vccq vdd 0 qbd

* logic inputs on hi and lo, estimated as wire load
xload_hi hi 0 cparasitic c=10f
xload_lo lo 0 cparasitic c=10f

* mixer on the same vc, slots held at CML levels through 50 ohm, no negation
vxp xp_s 0 {vdd}
vxn xn_s 0 {vdd-0.3}
rxp xp_s x_p 50
rxn xn_s x_n 50
rxp2 xp_s y_p 50
rxn2 xn_s y_n 50
vsel_lo sel_lo 0 0
vsel_hi sel_hi 0 {vdd_logic}
rnx sel_lo nx 1k
rnxb sel_hi nx_b 1k
rny sel_lo ny 1k
rnyb sel_hi ny_b 1k
xmix x_p x_n y_p y_n nx nx_b ny ny_b vc_p vc_n out_p out_n ib_mix vcc 0 mixer
xmload_p out_p 0 cparasitic c=20f
xmload_n out_n 0 cparasitic c=20f

* control voltage at the pins, mixer slot weights from its control pair
bvc vc 0 v = v(vc_p) - v(vc_n)
bhalf half 0 v = v(vdd) / 2
.save v(vc) v(hi) v(lo) v(half) i(vccq) @q.xmix.xq14.qnpn13g2[ic] @q.xmix.xq13.qnpn13g2[ic]
.save v(xdut.col_p) v(xdut.col_n) v(xdut.tail) v(xmix.ex) v(xmix.ey) v(xmix.tc) v(vc_p) v(vc_n)
.save @q.xdut.xq1.qnpn13g2[ic] @q.xdut.xq2.qnpn13g2[ic]

* cap the step at 2 ns to resolve the comparator edges
.tran 0.5n 20.84u 0 2n

.control
set noaskquit
run
echo "qbd: triangle done, measuring edges"

* weight of slot X in percent, the share of the vc_n device
let ix = @q.xmix.xq14.qnpn13g2[ic]
let iy = @q.xmix.xq13.qnpn13g2[ic]
let wx = 100 * ix / (ix + iy)
let wy = 100 * iy / (ix + iy)

* preset the edge times, so an edge that is not found reads -1
let t_hi_on = -1
let t_hi_off = -1
let t_lo_on = -1
let t_lo_off = -1
let t_fast_cross = -1
let t_fast_hi = -1
meas tran t_hi_on when v(hi)=v(half) rise=1 td=0.4u
meas tran t_hi_off when v(hi)=v(half) fall=1 td=0.4u
meas tran t_lo_off when v(lo)=v(half) fall=1 td=0.4u
meas tran t_lo_on when v(lo)=v(half) rise=1 td=0.4u
meas tran icc avg i(vccq) from=5u to=6u

* print only edges that were found, as vc and as mixer weight
if (t_hi_on > 0)
  meas tran hi_on find v(vc) at=t_hi_on
  meas tran hi_on_wx find wx at=t_hi_on
  let hi_on_mv = 1000 * hi_on
  let hi_on_w_pct = hi_on_wx
  print hi_on_mv hi_on_w_pct
else
  echo "qbd: hi never asserted"
end
if (t_hi_off > 0)
  meas tran hi_off find v(vc) at=t_hi_off
  meas tran hi_off_wx find wx at=t_hi_off
  let hi_off_mv = 1000 * hi_off
  let hi_off_w_pct = hi_off_wx
  print hi_off_mv hi_off_w_pct
else
  echo "qbd: hi never released"
end
if (t_lo_on > 0)
  meas tran lo_on find v(vc) at=t_lo_on
  meas tran lo_on_wy find wy at=t_lo_on
  let lo_on_mv = 1000 * lo_on
  let lo_on_w_pct = lo_on_wy
  print lo_on_mv lo_on_w_pct
else
  echo "qbd: lo never asserted"
end
if (t_lo_off > 0)
  meas tran lo_off find v(vc) at=t_lo_off
  meas tran lo_off_wy find wy at=t_lo_off
  let lo_off_mv = 1000 * lo_off
  let lo_off_w_pct = lo_off_wy
  print lo_off_mv lo_off_w_pct
else
  echo "qbd: lo never released"
end

* assert lag on the fast ramp, from vc crossing the static assert point
if (t_hi_on > 0)
  meas tran t_fast_cross when v(vc)=hi_on rise=1 from=20.7u
  meas tran t_fast_hi when v(hi)=v(half) rise=1 td=20.7u
end
if (t_fast_cross > 0 & t_fast_hi > 0)
  let hi_lag_ns = 1e9 * (t_fast_hi - t_fast_cross)
  print hi_lag_ns
else
  echo "qbd: hi missed the fast ramp"
end

* replica collector-emitter voltage on the off side at the hi point
if (t_hi_on > 0)
  let vce_off = v(xdut.col_n) - v(xdut.tail)
  meas tran vce_off_hi find vce_off at=t_hi_on
  print vce_off_hi
end

* replica against the mixer's control pair at the hi point: collector levels and tail
if (t_hi_on > 0)
  let mix_vce_off = v(xmix.ex) - v(xmix.tc)
  let mix_vce_on = v(xmix.ey) - v(xmix.tc)
  let vce_on = v(xdut.col_p) - v(xdut.tail)
  let tail_ua = 1e6 * (@q.xdut.xq1.qnpn13g2[ic] + @q.xdut.xq2.qnpn13g2[ic])
  let mix_tail_ua = 1e6 * (@q.xmix.xq13.qnpn13g2[ic] + @q.xmix.xq14.qnpn13g2[ic])
  meas tran mix_vce_off_hi find mix_vce_off at=t_hi_on
  meas tran mix_vce_on_hi find mix_vce_on at=t_hi_on
  meas tran vce_on_hi find vce_on at=t_hi_on
  meas tran tail_hi_ua find tail_ua at=t_hi_on
  meas tran mix_tail_hi_ua find mix_tail_ua at=t_hi_on
  print mix_vce_off_hi vce_on_hi mix_vce_on_hi tail_hi_ua mix_tail_hi_ua
end

* replica headroom over the triangle, vc out to the pump's limit of about 300 mV
let vbc_a = v(vc_p) - v(xdut.col_p)
let vbc_b = v(vc_n) - v(xdut.col_n)
let vbc_fwd = (vbc_a + vbc_b + abs(vbc_a - vbc_b)) / 2
let vce_rep = (v(xdut.col_p) + v(xdut.col_n) + abs(v(xdut.col_p) - v(xdut.col_n))) / 2 - v(xdut.tail)
let mix_vce = (v(xmix.ex) + v(xmix.ey) + abs(v(xmix.ex) - v(xmix.ey))) / 2 - v(xmix.tc)
meas tran vbc_max max vbc_fwd from=0.5u to=20.5u
meas tran vce_max max vce_rep from=0.5u to=20.5u
meas tran mix_vce_max max mix_vce from=0.5u to=20.5u
print vbc_max vce_max mix_vce_max

let icc_ma = -1000 * icc
print icc_ma
.endc

.end
