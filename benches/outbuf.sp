* outbuf bench: edges, swing, delay and dcc range at 2.4 GHz into the ckout load

.param period=416.67p edge=40p dutyin=0.5 dccdiff=0 dcccm=1.45
.option method=trap

* supplies, and a bias cell on its own source
vcc vcc 0 {vdd}
vbs vbs 0 {vdd}
xbias vbg ib ibn1 ibn2 ibn3 ibn4 ibn5 ibn6 ibn7 ibn8 ibn9 ibn10 ibn11 ibn12 ibn13 vbs 0 bias

* CML clock through 50 ohm per side
vsp sp 0 pulse({vdd-0.3} {vdd} 0 {edge} {edge} {dutyin*period-edge} {period})
vsn sn 0 pulse({vdd} {vdd-0.3} 0 {edge} {edge} {dutyin*period-edge} {period})
rsp sp in_p 50
rsn sn in_n 50

* dcc control, 20k like the integrator output
vdp dp 0 {dcccm+dccdiff/2}
vdn dn 0 {dcccm-dccdiff/2}
rdp dp dcc_p 20k
rdn dn dcc_n 20k

xdut in_p in_n dcc_p dcc_n out_p out_n ib vcc 0 outbuf

* Load each side with nine receiver clock inputs estimated at 15 fF and 150 fF of wire. With nine pdrx
* instances as the load, the transient operating point fails, even with reltol=1e-4.
xrp out_p 0 cparasitic c=135f
xrn out_n 0 cparasitic c=135f
xwp out_p 0 cparasitic c=150f
xwn out_n 0 cparasitic c=150f

.control
let ok = 1
let highs = vector(3)
let dccs = vector(3)
let dccs[0] = 0
let dccs[1] = -0.25
let dccs[2] = 0.25
let run = 0
let value = 0
let start = 0
let high = 0
let tr = 0
let tf = 0
let tn = 0
let icc = 0
let rise = 0
let fall = 0
let swing = 0
let delay = 0

* measure the high time over four cycles at each dcc setting
while run < 3
  let value = dccs[run]
  alterparam dccdiff = $&value
  reset
  echo "running dcc = $&value V"
  tran 8p 12n
  let outd = v(out_p) - v(out_n)
  let ind = v(in_p) - v(in_n)

  * edges, swing and delay at dcc = 0
  if run = 0
    let vmax = -1
    let vmin = -1
    let t20 = -1
    let t80 = -1
    let u80 = -1
    let u20 = -1
    let tin = -1
    let tout = -1
    meas tran icc avg i(vcc) from=5.8333n to=10n
    meas tran vmax max v(out_p) from=6n to=10n
    meas tran vmin min v(out_p) from=6n to=10n
    let dswing = 2 * (vmax - vmin)
    let low20 = -0.3 * dswing
    let high80 = 0.3 * dswing
    meas tran t20 when outd=$&low20 rise=1 td=6n
    meas tran t80 when outd=$&high80 rise=1 td=$&t20
    meas tran u80 when outd=$&high80 fall=1 td=6n
    meas tran u20 when outd=$&low20 fall=1 td=$&u80
    meas tran tin when ind=0 rise=1 td=6n
    meas tran tout when outd=0 rise=1 td=$&tin
    if vmin lt 1
      let ok = 0
    end
    if t20 lt 0
      let ok = 0
    end
    if u80 lt 0
      let ok = 0
    end
    if t80 lt t20
      let ok = 0
    end
    if u20 lt u80
      let ok = 0
    end
    if tout lt tin
      let ok = 0
    end
    let rise = (t80 - t20) * 1e12
    let fall = (u20 - u80) * 1e12
    let swing = (vmax - vmin) * 1000
    let delay = (tout - tin) * 1e12
  end

  let start = 6n
  let high = 0
  repeat 4
    let tr = -1
    let tf = -1
    let tn = -1
    meas tran tr when outd=0 rise=1 td=$&start
    meas tran tf when outd=0 fall=1 td=$&tr
    meas tran tn when outd=0 rise=1 td=$&tf
    if tr lt 0
      let ok = 0
    end
    if tf lt tr
      let ok = 0
    end
    if tn lt tf
      let ok = 0
    end
    let high = high + tf - tr
    let start = tn - 1p
  end
  let highs[run] = high / 4
  let run = run + 1
end

if ok = 1
  let shift_neg = (highs[1] - highs[0]) * 1e12
  let shift_pos = (highs[2] - highs[0]) * 1e12
  let icc_ma = -1000 * icc
  echo "rise_ps = $&rise"
  echo "fall_ps = $&fall"
  echo "swing_mv = $&swing"
  echo "delay_ps = $&delay"
  echo "shift_neg_ps = $&shift_neg"
  echo "shift_pos_ps = $&shift_pos"
  echo "icc_ma = $&icc_ma"
else
  echo "error: an edge or a level was not found, no figures printed"
end
.endc

.end
