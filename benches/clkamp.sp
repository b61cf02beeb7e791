* clkamp bench: duty, dcc range, duty sensor and supply current at 2.4 GHz

.param period=416.67p edge=40p dutyin=0.5 dccdiff=0 dcccm=1.45
.option method=trap

* supplies, bias on its own source
vcc vcc 0 {vdd}
vdl vdd 0 {vdd_logic}
vbs vbs 0 {vdd}
iib vbs ib 20u

* CML clock through 50 ohm per side, duty set at the crossing
vsp sp0 0 pulse({vdd-0.3} {vdd} 1n {edge} {edge} {dutyin*period-edge} {period})
vsn sn0 0 pulse({vdd} {vdd-0.3} 1n {edge} {edge} {dutyin*period-edge} {period})

* Hold both inputs at mid level until 1 ns, so the sensor filter starts from a 50% state and settles within the run.
vhp sp sp0 pulse(0.15 0 1n {edge} {edge} 1 2)
vhn sn sn0 pulse(-0.15 0 1n {edge} {edge} 1 2)
rsp sp in_p 50
rsn sn in_n 50

* dcc control, 20k like the integrator output
vdp dp 0 {dcccm+dccdiff/2}
vdn dn 0 {dcccm-dccdiff/2}
rdp dp dcc_p 20k
rdn dn dcc_n 20k

xdut in_p in_n dcc_p dcc_n out_p out_n duty_hi duty_lo ib vcc vdd 0 clkamp

* Load the output with 25 fF per side for the divider clock input. With a qdiv instance as the load,
* the transient stops with "timestep too small" in the first 3 ns, even with reltol=1e-4.
xlp out_p 0 cparasitic c=25f
xln out_n 0 cparasitic c=25f

.control
let ok = 1
let highs = vector(3)
let periods = vector(3)
let dccs = vector(3)
let dccs[0] = 0
let dccs[1] = -0.25
let dccs[2] = 0.25
let duties = vector(4)
let duties[0] = 0.42
let duties[1] = 0.45
let duties[2] = 0.55
let duties[3] = 0.58
let flags_hi = vector(4)
let flags_lo = vector(4)
let run = 0
let value = 0
let start = 0
let high = 0
let per = 0
let icc = 0
let idd = 0
let flag = 0
let threshold = 0

* measure the high time over four cycles at each dcc setting
let run = 0
while run < 3
  let value = dccs[run]
  alterparam dccdiff = $&value
  reset
  echo "running dcc = $&value V"
  tran 8p 12n
  let outd = v(out_p) - v(out_n)
  if run = 0
    meas tran icc avg i(vcc) from=4n to=12n
    meas tran idd avg i(vdl) from=4n to=12n
  end
  let start = 6n
  let high = 0
  let per = 0
  repeat 4
    let tr = -1
    let tf = -1
    let tn = -1
    meas tran tr when outd=0 rise=1 td=$&start
    meas tran tf when outd=0 fall=1 td=$&tr
    meas tran tn when outd=0 rise=1 td=$&tf
    if tr < 0
      let ok = 0
    end
    if tf < tr
      let ok = 0
    end
    if tn < tf
      let ok = 0
    end
    let high = high + tf - tr
    let per = per + tn - tr
    let start = tn - 1p
  end
  let highs[run] = high / 4
  let periods[run] = per / 4
  let run = run + 1
end

* duty flags after the sensor filter settles
alterparam dccdiff = 0
let run = 0
while run < 4
  let value = duties[run]
  alterparam dutyin = $&value
  reset
  echo "running input duty $&value"
  tran 8p 50n
  let vhi = -1
  let vlo = -1
  meas tran vhi avg v(duty_hi) from=46n to=50n
  meas tran vlo avg v(duty_lo) from=46n to=50n
  if vhi < -0.5
    let ok = 0
  end
  if vlo < -0.5
    let ok = 0
  end
  let threshold = mean(v(vdd)) / 2
  let flags_hi[run] = vhi gt threshold
  let flags_lo[run] = vlo gt threshold
  let run = run + 1
end

if ok = 1
  let duty_out = 100 * highs[0] / periods[0]
  let shift_neg = (highs[1] - highs[0]) * 1e12
  let shift_pos = (highs[2] - highs[0]) * 1e12
  echo "duty_out_pct = $&duty_out"
  echo "shift_neg_ps = $&shift_neg"
  echo "shift_pos_ps = $&shift_pos"
  let flag = flags_hi[0]
  echo "flag_hi_42 = $&flag"
  let flag = flags_hi[1]
  echo "flag_hi_45 = $&flag"
  let flag = flags_hi[2]
  echo "flag_hi_55 = $&flag"
  let flag = flags_hi[3]
  echo "flag_hi_58 = $&flag"
  let flag = flags_lo[0]
  echo "flag_lo_42 = $&flag"
  let flag = flags_lo[1]
  echo "flag_lo_45 = $&flag"
  let flag = flags_lo[2]
  echo "flag_lo_55 = $&flag"
  let flag = flags_lo[3]
  echo "flag_lo_58 = $&flag"
  let icc_ma = -1000 * icc
  let idd_ma = -1000 * idd
  echo "icc_ma = $&icc_ma"
  echo "idd_ma = $&idd_ma"
else
  echo "error: a crossing or a flag level was not found, no figures printed"
end
.endc

.end
