* dcccp bench: slope, common mode, range flags and own duty offset at 2.4 GHz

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

* Hold both inputs at mid level until 1 ns, so the integrator starts balanced.
vhp sp sp0 pulse(0.15 0 1n {edge} {edge} 1 2)
vhn sn sn0 pulse(-0.15 0 1n {edge} {edge} 1 2)
rsp sp ck_p 50
rsn sn ck_n 50

xdut ck_p ck_n dcc_p dcc_n rng_hi rng_lo ib vcc vdd 0 dcccp

* Start both sides of the integrator equal. Without this the held inputs leave the
* pair's Vbe mismatch, which the running clock never sees, in the starting point.
.ic v(xdut.pp)={vdd-1.0} v(xdut.pn)={vdd-1.0} v(dcc_p)={vdd-1.0} v(dcc_n)={vdd-1.0}

* load: the dcc port of a clock amplifier on the same clock
xload ck_p ck_n dcc_p dcc_n lo_p lo_n lo_hi lo_lo ibl vld vldl 0 clkamp
xlp lo_p 0 cparasitic c=25f
xln lo_n 0 cparasitic c=25f

.control
let ok = 1

* slope, common mode and rng_hi at 55 %
echo "running 200 ns at 55% duty"
tran 8p 200n
let diff = v(dcc_p) - v(dcc_n)
let cm = (v(dcc_p) + v(dcc_n)) / 2
let half = mean(v(vdd)) / 2
let d10 = -10
let d40 = 10
let cmv = -1
let vhi = -1
let vlo55 = -1
let tflag = -1
meas tran d10 find diff at=10n
meas tran d40 find diff at=40n
meas tran cmv avg cm from=3n to=8n
meas tran dend find diff at=200n
meas tran vhi avg v(rng_hi) from=190n to=200n
meas tran vlo55 max v(rng_lo) from=1n to=200n
meas tran tflag when v(rng_hi)=$&half rise=1
meas tran dflag find diff at=$&tflag
meas tran icc avg i(vcc) from=5n to=200n
let vbc1 = v(xdut.fp) - v(xdut.pn)
let vbc55 = -10
meas tran vbc55 max vbc1 from=1n to=200n
meas tran idd avg i(vdl) from=5n to=200n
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
if vlo55 lt -0.5
  let ok = 0
end
if vbc55 lt -5
  let ok = 0
end

if ok = 1
  let slope = (d40 - d10) * 1000 / 30
  let threshold = mean(v(vdd)) / 2
  let flag_hi = vhi gt threshold
  let stray_lo = vlo55 gt threshold
  let icc_ma = -1000 * icc
  let idd_ma = -1000 * idd
  let flag_at = 1000 * dflag
  let range = 1000 * dend
  echo "slope_mv_per_ns = $&slope"
  echo "cm_v = $&cmv"
  echo "range_mv = $&range"
  echo "rng_hi_at_mv = $&flag_at"
  echo "rng_hi_end = $&flag_hi"
  echo "rng_lo_at_55 = $&stray_lo"
  echo "vbc_55_v = $&vbc55"
  echo "icc_ma = $&icc_ma"
  echo "idd_ma = $&idd_ma"
else
  echo "error: a level was not found at 55 %, no figures printed"
end

* rng_lo at 45 %
echo "running 200 ns at 45% duty"
alterparam dutyin=0.45
reset
tran 8p 200n
let diff = v(dcc_p) - v(dcc_n)
let half = mean(v(vdd)) / 2
let ok = 1
let vlo = -1
let vhi45 = -1
let tflaglo = -1
meas tran vlo avg v(rng_lo) from=190n to=200n
meas tran vhi45 max v(rng_hi) from=1n to=200n
meas tran tflaglo when v(rng_lo)=$&half rise=1
let vbc2 = v(xdut.fn) - v(xdut.pp)
let vbc45 = -10
meas tran vbc45 max vbc2 from=1n to=200n
meas tran dflaglo find diff at=$&tflaglo
if vlo lt -0.5
  let ok = 0
end
if tflaglo lt 0
  let ok = 0
end
if vhi45 lt -0.5
  let ok = 0
end
if vbc45 lt -5
  let ok = 0
end

if ok = 1
  let threshold = mean(v(vdd)) / 2
  let flag_lo = vlo gt threshold
  let stray_hi = vhi45 gt threshold
  let flag_lo_at = 1000 * dflaglo
  echo "rng_lo_at_mv = $&flag_lo_at"
  echo "rng_lo_end = $&flag_lo"
  echo "rng_hi_at_45 = $&stray_hi"
  echo "vbc_45_v = $&vbc45"
else
  echo "error: a level was not found at 45 %, no figures printed"
end

* settled output at 50 % and 51 %, each extrapolated from three windows of one run
* (for one exponential, v_end = (v1 v3 - v2^2) / (v1 + v3 - 2 v2), and v3 where it has settled)
alterparam dutyin=0.50
reset
tran 8p 100n
let diff = v(dcc_p) - v(dcc_n)
meas tran a1 avg diff from=25n to=35n
meas tran a2 avg diff from=55n to=65n
meas tran a3 avg diff from=85n to=95n
let v50 = a3
if abs(a1 + a3 - 2 * a2) gt 1e-5
  let v50 = (a1 * a3 - a2 * a2) / (a1 + a3 - 2 * a2)
end
set v50_text = "$&v50"

alterparam dutyin=0.51
reset
tran 8p 100n
let diff = v(dcc_p) - v(dcc_n)
meas tran b1 avg diff from=25n to=35n
meas tran b2 avg diff from=55n to=65n
meas tran b3 avg diff from=85n to=95n
let v51 = b3
if abs(b1 + b3 - 2 * b2) gt 1e-5
  let v51 = (b1 * b3 - b2 * b2) / (b1 + b3 - 2 * b2)
end

* report the duty the integrator reads at a 50 % input, less 50 %
let gain = v51 - $v50_text
if gain gt 0.005
  let gain_mv_per_pct = 1000 * gain
  let offset_pct = $v50_text / gain
  echo "gain_mv_per_pct = $&gain_mv_per_pct"
  echo "offset_pct = $&offset_pct"
else
  echo "error: no gain between 50 % and 51 %, no offset printed"
end
.endc

.end
