* clkamp bench: duty, dcc range, duty-sensor thresholds and flags

.param period=416.67p edge=40p dccdiff=0 dcccm=1.45 sensing=0 ramp=0.002
.option method=trap

* supplies
vcc vcc 0 {vdd}
vdl vdd 0 {vdd_logic}

* Feed ib as the bias cell makes it, vbg across an rppd resistor, because the cell's
* level shifts rely on that current tracking their own rppd.
vbgr bgr 0 1.2
xrbg bgr bgs 0 rppd w=1e-6 l=232.9e-6 m=1 b=0
vbgs bgs 0 0
fib 0 ib vbgs 1

* duty schedule, as a fraction: flag checks at 58, 55, 42 and 45%, then a ramp
* up to 63%, down to 37% and back to 50% at {ramp} per ns
vduty dsch 0 pwl(0 0.5 5n 0.5 5.5n 0.58 45n 0.58 45.5n 0.55 75n 0.55 75.5n 0.42
+ 115n 0.42 115.5n 0.45 145n 0.45 {145n+0.18/ramp*1n} 0.63
+ {145n+0.44/ramp*1n} 0.37 {145n+0.57/ramp*1n} 0.5)

* CML clock through 50 ohm per side. The high time is centred in each period and
* follows the schedule; tanh edges of 32 ps (10 to 90%). Both sides sit at mid level
* until 1 ns, so the operating point leaves the sensor at its 50% state.
bhigh high 0 v=0.5*(1+tanh((v(dsch)/2-abs(time/{period}-floor(time/{period})-0.5))*{period}/14.5p))
benable enable 0 v=0.5*(1+tanh((time-1n)/50p))
bsp sp 0 v={vdd}-0.15+{sensing}*0.3*(v(high)-0.5)*v(enable)+(1-{sensing})*(v(pulse_p)-{vdd}+0.15)
bsn sn 0 v={vdd}-0.15-{sensing}*0.3*(v(high)-0.5)*v(enable)-(1-{sensing})*(v(pulse_p)-{vdd}+0.15)
rsp sp in_p 50
rsn sn in_n 50

* 50% clock with linear edges for the dcc runs, held at mid level until 1 ns
vpp pulse0 0 pulse({vdd-0.3} {vdd} 1n {edge} {edge} {0.5*period-edge} {period})
vph pulse_p pulse0 pulse(0.15 0 1n {edge} {edge} 1 2)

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
let run = 0
let value = 0
let start = 0
let high = 0
let per = 0
let icc = 0
let idd = 0

* Declare every vector before the first run, because later ones live in that run's plot.
let periods_s = vector(2)
let periods_s[0] = 416.67p
let periods_s[1] = 625p
let flags = vector(8)
let thresholds = vector(4)
let lags = vector(4)
let checks = vector(4)
let checks[0] = 45n
let checks[1] = 75n
let checks[2] = 115n
let checks[3] = 145n
let ramp_start = 145n
let t_stop = 145n + 0.57 / 0.002 * 1n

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

* flags and thresholds at both ends of the clock range
alterparam dccdiff = 0
alterparam sensing = 1
let run = 0
while run < 2
  let value = periods_s[run]
  alterparam period = $&value
  reset
  echo "running the duty schedule at period $&value"

  * Cap the step at 20 ps to halve the run time; against 10 ps steps, the thresholds
  * at tt moved by 0.05% of duty. At 31 ps (1.6 GHz) the run stopped with a time-step
  * collapse at ss_hot.
  tran 20p $&t_stop
  let half = mean(v(vdd)) / 2

  * flags: hi at 58 and 55%, lo at 42 and 45%, each read over its last 2 ns
  let point = 0
  while point < 4
    let tend = checks[point]
    let tbegin = tend - 2n
    let level = -1
    if point < 2
      meas tran level avg v(duty_hi) from=$&tbegin to=$&tend
    else
      meas tran level avg v(duty_lo) from=$&tbegin to=$&tend
    end
    if level < -0.5
      let ok = 0
    end
    let flags[4 * run + point] = level gt half
    let point = point + 1
  end

  * thresholds: mean of the duty at the set and clear crossings of the ramp
  let t_hi_set = -1
  let t_hi_clear = -1
  let t_lo_set = -1
  let t_lo_clear = -1
  meas tran t_hi_set when v(duty_hi)=$&half rise=1 td=$&ramp_start
  meas tran t_hi_clear when v(duty_hi)=$&half fall=1 td=$&t_hi_set
  meas tran t_lo_set when v(duty_lo)=$&half rise=1 td=$&t_hi_clear
  meas tran t_lo_clear when v(duty_lo)=$&half fall=1 td=$&t_lo_set
  if t_hi_set < ramp_start
    let ok = 0
  end
  if t_hi_clear < t_hi_set
    let ok = 0
  end
  if t_lo_set < t_hi_clear
    let ok = 0
  end
  if t_lo_clear < t_lo_set
    let ok = 0
  end
  if ok = 1
    let d_hi_set = -1
    let d_hi_clear = -1
    let d_lo_set = -1
    let d_lo_clear = -1
    meas tran d_hi_set find v(dsch) at=$&t_hi_set
    meas tran d_hi_clear find v(dsch) at=$&t_hi_clear
    meas tran d_lo_set find v(dsch) at=$&t_lo_set
    meas tran d_lo_clear find v(dsch) at=$&t_lo_clear
    let thresholds[2 * run] = 50 * (d_hi_set + d_hi_clear)
    let thresholds[2 * run + 1] = 50 * (d_lo_set + d_lo_clear)
    let lags[2 * run] = 50 * (d_hi_set - d_hi_clear)
    let lags[2 * run + 1] = 50 * (d_lo_clear - d_lo_set)
  end
  let run = run + 1
end

if ok = 1
  let duty_out = 100 * highs[0] / periods[0]
  let shift_neg = (highs[1] - highs[0]) * 1e12
  let shift_pos = (highs[2] - highs[0]) * 1e12
  echo "duty_out_pct = $&duty_out"
  echo "shift_neg_ps = $&shift_neg"
  echo "shift_pos_ps = $&shift_pos"
  let run = 0
  foreach band 2g4 1g6
    let flag = flags[4 * run]
    echo "flag_hi_58_$band = $&flag"
    let flag = flags[4 * run + 1]
    echo "flag_hi_55_$band = $&flag"
    let flag = flags[4 * run + 2]
    echo "flag_lo_42_$band = $&flag"
    let flag = flags[4 * run + 3]
    echo "flag_lo_45_$band = $&flag"
    let value = thresholds[2 * run]
    echo "threshold_hi_pct_$band = $&value"
    let value = thresholds[2 * run + 1]
    echo "threshold_lo_pct_$band = $&value"
    let value = lags[2 * run]
    echo "ramp_lag_hi_pct_$band = $&value"
    let value = lags[2 * run + 1]
    echo "ramp_lag_lo_pct_$band = $&value"
    let run = run + 1
  end
  let icc_ma = -1000 * icc
  let idd_ma = -1000 * idd
  echo "icc_ma = $&icc_ma"
  echo "idd_ma = $&idd_ma"
else
  echo "error: a crossing or a flag level was not found, no figures printed"
end
.endc

.end
