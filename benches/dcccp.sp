* dcccp bench: integration slope, common mode, range and flags for a 55% clock at 2.4 GHz

.param period=416.67p edge=40p dutyin=0.55
.option method=trap

* supplies, bias and load on their own sources
vcc vcc 0 {vdd}
vdl vdd 0 {vdd_logic}
vbs vbs 0 {vdd}
iib vbs ib 20u
vld vld 0 {vdd}
vldl vldl 0 {vdd_logic}
iibl vld ibl 20u

* CML clock through 50 ohm per side
vsp sp0 0 pulse({vdd-0.3} {vdd} 1n {edge} {edge} {dutyin*period-edge} {period})
vsn sn0 0 pulse({vdd} {vdd-0.3} 1n {edge} {edge} {dutyin*period-edge} {period})

* Hold both inputs at mid level until 1 ns, so the integrator starts from zero.
vhp sp sp0 pulse(0.15 0 1n {edge} {edge} 1 2)
vhn sn sn0 pulse(-0.15 0 1n {edge} {edge} 1 2)
rsp sp ck_p 50
rsn sn ck_n 50

xdut ck_p ck_n dcc_p dcc_n rng_hi rng_lo ib vcc vdd 0 dcccp

* load: the dcc port of a clock amplifier on the same clock
xload ck_p ck_n dcc_p dcc_n lo_p lo_n lo_hi lo_lo ibl vld vldl 0 clkamp
xlp lo_p 0 cparasitic c=25f
xln lo_n 0 cparasitic c=25f

.control
let ok = 1
echo "running 160 ns at 55% duty"
tran 8p 160n
let diff = v(dcc_p) - v(dcc_n)
let cm = (v(dcc_p) + v(dcc_n)) / 2

* measure slope, common mode, range and flags
let d10 = -10
let d40 = 10
let cmv = -1
let dmax = -1
let dmin = 1
let vhi = -1
let vlo = -1
let tflag = -1
let dflag = -1
meas tran d10 find diff at=10n
meas tran d40 find diff at=40n
meas tran cmv avg cm from=3n to=8n
meas tran dmax max diff from=1n to=160n
meas tran dmin min diff from=1n to=160n
meas tran vhi avg v(rng_hi) from=155n to=160n
meas tran vlo avg v(rng_lo) from=155n to=160n
let half = mean(v(vdd)) / 2
meas tran tflag when v(rng_hi)=$&half rise=1
meas tran dflag find diff at=$&tflag
meas tran icc avg i(vcc) from=5n to=160n
meas tran idd avg i(vdl) from=5n to=160n
if d10 lt -5
  let ok = 0
end
if d40 gt 5
  let ok = 0
end
if cmv lt 0
  let ok = 0
end
if vhi lt -0.5
  let ok = 0
end
if tflag lt 0
  let ok = 0
end
if vlo lt -0.5
  let ok = 0
end

if ok = 1
  let slope = (d40 - d10) * 1000 / 30
  let range = 1000 * dmax
  if -dmin gt dmax
    let range = -1000 * dmin
  end
  let threshold = mean(v(vdd)) / 2
  let flag_hi = vhi gt threshold
  let flag_lo = vlo gt threshold
  let icc_ma = -1000 * icc
  let idd_ma = -1000 * idd
  echo "slope_mv_per_ns = $&slope"
  echo "cm_v = $&cmv"
  echo "range_mv = $&range"
  let flag_at = 1000 * dflag
  let flag_share = 100 * dflag / dmax
  echo "rng_hi_at_mv = $&flag_at"
  echo "rng_hi_at_pct_of_end = $&flag_share"
  echo "rng_hi_end = $&flag_hi"
  echo "rng_lo_end = $&flag_lo"
  echo "icc_ma = $&icc_ma"
  echo "idd_ma = $&idd_ma"
else
  echo "error: a level was not found, no figures printed"
end
.endc

.end
