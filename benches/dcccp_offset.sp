* dcccp offset bench: own duty offset at 2.4 GHz, for mismatch samples

.param period=416.67p edge=40p dutyin=0.50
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
