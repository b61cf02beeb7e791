pdcp static sampling offset of the detector and pump

.param tbit=416.667p tedge=40p swing=0.3
.param creep=0.5p skew0=-85p cycles=200
.param tstart=2n first=140

* Supplies ramp up in 2 ns and the run starts with uic, as in the whole
* deck. The detector, pump and bias cell are on vcc; the data receiver,
* the converters and the control pairs are their loads, on vccl.

* The sweep is read from cycle 140 (60 ns) on, with ckref 15 ps early.
* The bias cell needs 45 to 60 ns after the ramp, and the receivers only
* regenerate near full tail current, so an earlier window reads start-up
* decisions as flips. The measure below also refuses a window that opens
* before both receivers give full-size decisions.
vcc vcc 0 pwl(0 0 2n {vdd})
vccl vccl 0 pwl(0 0 2n {vdd})
vddl vddl 0 pwl(0 0 2n {vdd_logic})

* bias cell, spare outputs parked on vcc
xbias vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 vcc vcc bias

* ckout, 2.4 GHz CML through 50 ohm per side, to both receivers
vckp ckp_s 0 pulse({vdd-swing} {vdd} {tstart} {tedge} {tedge} {tbit/2-tedge} {tbit})
vckn ckn_s 0 pulse({vdd} {vdd-swing} {tstart} {tedge} {tedge} {tbit/2-tedge} {tbit})
rckp ckp_s ck_p 50
rckn ckn_s ck_n 50
xwck_p ck_p 0 cparasitic C=30f
xwck_n ck_n 0 cparasitic C=30f

* ckref from a second source one creep longer per period, so its delay
* against ckout grows by exactly one creep every cycle
vdp dp_s 0 pulse({vdd-swing} {vdd} {tstart+skew0} {tedge} {tedge} {(tbit+creep)/2-tedge} {tbit+creep})
vdn dn_s 0 pulse({vdd} {vdd-swing} {tstart+skew0} {tedge} {tedge} {(tbit+creep)/2-tedge} {tbit+creep})
rdp dp_s d_p 50
rdn dn_s d_n 50
xwd_p d_p 0 cparasitic C=30f
xwd_n d_n 0 cparasitic C=30f

* detector copy and pump, wired as in the analog top (q enters crossed)
xpd d_p d_n ck_p ck_n pq_p pq_n ib0 vcc 0 pdrx
xcp pq_n pq_p 0 vddl 0 vddl 0 vddl vc_p vc_n ib1 vcc 0 cp
xconv pq_p pq_n pd pd_ok ib2 vccl vddl 0 cml2cmos
xwpq_p pq_p 0 cparasitic C=15f
xwpq_n pq_n 0 cparasitic C=15f

* data receiver on the same ckref and ckout, loaded by its converter
xrx d_p d_n ck_p ck_n rq_p rq_n ib3 vccl 0 pdrx
xrxconv rq_p rq_n rd rd_ok ib4 vccl vddl 0 cml2cmos

* control pairs of both mixers and of the boundary detector on vc
.subckt ctrlpair vc_p vc_n ib vcc gnd
xm0 ib ib gnd gnd sg13_hv_nmos w=10u l=1u ng=1 m=1
xm9 tc ib gnd gnd sg13_hv_nmos w=10u l=1u ng=1 m=20
xq13 ey vc_p tc gnd npn13G2 Nx=1
xq14 ex vc_n tc gnd npn13G2 Nx=1
xq15 vcc vcc ex gnd npn13G2 Nx=2
xq17 vcc vcc ey gnd npn13G2 Nx=2
xcw tc gnd cparasitic C=10f
* Wire on the quad emitters. Without it the step collapses in xq17 in
* some mismatch samples.
xcwx ex gnd cparasitic C=5f
xcwy ey gnd cparasitic C=5f
.ends
xmixa vc_p vc_n ib5 vccl 0 ctrlpair
xmixb vc_p vc_n ib6 vccl 0 ctrlpair
xqbd vc_p vc_n ib7 vccl 0 ctrlpair
xwvc_p vc_p 0 cparasitic C=40f
xwvc_n vc_n 0 cparasitic C=40f

.option method=trap reltol=1e-4
* Cap the step at 6 ps, as in the whole deck. With 8 ps one mismatch
* sample stopped on a collapsing step in a control-pair load.
.tran 2p {tstart+cycles*tbit} 0 6p uic
.csparam tb={tbit}
.csparam ncycles={cycles}
.csparam first={first}
.control
save v(ck_p) v(ck_n) v(d_p) v(d_n) v(pq_p) v(pq_n) v(rq_p) v(rq_n) v(vc_p) v(vc_n)
run
echo "pdcp: transient done, measuring"

* Skew of ckref against ckout at the receivers' pins, and the decisions
* of both receivers at the end of each cycle
let ckd = v(ck_p)-v(ck_n)
let dd = v(d_p)-v(d_n)
let qd = v(pq_p)-v(pq_n)
let rd = v(rq_p)-v(rq_n)
let vd = (v(vc_p)-v(vc_n))*1e3
let vm = (v(vc_p)+v(vc_n))*500
let skews = vector(ncycles)
let edges = vector(ncycles)
let det_bits = vector(ncycles)
let rx_bits = vector(ncycles)
let bad = 0
let det_swing = 0
let rx_swing = 0
let k = first
while k lt ncycles - 1
  let tck = -1
  let tdd = -1
  meas tran tck when ckd=0 rise=$&k
  meas tran tdd when dd=0 rise=$&k
  if tck lt 0 | tdd lt 0
    let bad = bad + 1
    let k = k + 1
    continue
  end
  let skews[k] = (tdd - tck)*1e12
  let edges[k] = tck
  let tend = tck + 0.95*tb
  let qend = 1e9
  let rend = 1e9
  meas tran qend find qd at=$&tend
  meas tran rend find rd at=$&tend
  if abs(qend) gt 1e8 | abs(rend) gt 1e8
    let bad = bad + 1
  end
  if k eq first
    let det_swing = abs(qend)
    let rx_swing = abs(rend)
  end
  let det_bits[k] = qend gt 0
  let rx_bits[k] = rend gt 0
  let skew = skews[k]
  let det_bit = det_bits[k]
  let rx_bit = rx_bits[k]
  echo "cycle $&k skew_ps $&skew detector $&det_bit receiver $&rx_bit"
  let k = k + 1
end

* Find where each receiver's decision changes from 1 at -15 ps to 0.
* Without memory a receiver may change back and forth once or twice at
* its threshold, so changes within 2 cycles (1 ps, the hysteresis budget)
* count as one flip at their middle. A sweep that opens on a 0, ends on a
* 1 or changes over a wider band gives no flip.
let det_flip = 0
let rx_flip = 0
let det_first = 0
let rx_first = 0
let det_changes = 0
let rx_changes = 0
let k = first + 1
while k lt ncycles - 1
  if det_bits[k] ne det_bits[k - 1]
    let det_changes = det_changes + 1
    if det_first eq 0
      let det_first = k
    end
    let det_flip = k
  end
  if rx_bits[k] ne rx_bits[k - 1]
    let rx_changes = rx_changes + 1
    if rx_first eq 0
      let rx_first = k
    end
    let rx_flip = k
  end
  let k = k + 1
end
let det_end = det_bits[ncycles - 2]
let rx_end = rx_bits[ncycles - 2]
let det_start = det_bits[first]
let rx_start = rx_bits[first]
if det_swing lt 1e8 & rx_swing lt 1e8
  echo "pdcp: at cycle $&first the decisions are $&det_swing V (detector) and $&rx_swing V (receiver)"
end
echo "pdcp: decision changes $&det_changes (detector), $&rx_changes (receiver)"

* The pump's net charge changes sign where vc turns. vc is read at each
* ckout edge, before that edge's decision reaches the pump, so the lowest
* reading is at the first decision that pumps up.
let pump_flip = 0
let v_low = 1e9
let cm_first = 1e9
let cm_last = 1e9
let ta = edges[first]
meas tran cm_first find vm at=$&ta
let ta = edges[ncycles - 2]
meas tran cm_last find vm at=$&ta
if abs(cm_first) lt 1e8 & abs(cm_last) lt 1e8
  let cm_drift = cm_last - cm_first
  echo "pdcp: pump common mode moves $&cm_drift mV over the sweep"
end
let k = first + 1
while k lt ncycles - 1
  if edges[k] gt 0
    let ta = edges[k]
    let v_edge = 1e9
    meas tran v_edge find vd at=$&ta
    if v_edge gt 1e8
      let bad = bad + 1
    end
    if v_edge lt v_low
      let v_low = v_edge
      let pump_flip = k
    end
  end
  let k = k + 1
end
echo "pdcp: detector flip at cycle $&det_flip, pump turn at cycle $&pump_flip, data receiver flip at cycle $&rx_flip"

* Report only a clean sweep: every crossing found, full-size decisions
* when the window opens, one flip each, and the pump turning inside it.
let ready = det_swing gt 0.1 & det_swing lt 1e8 & rx_swing gt 0.1 & rx_swing lt 1e8 & abs(cm_first) lt 1e8 & abs(cm_last) lt 1e8
let clean = det_start eq 1 & rx_start eq 1 & det_end eq 0 & rx_end eq 0 & det_changes gt 0 & rx_changes gt 0 & det_flip - det_first le 2 & rx_flip - rx_first le 2
let inside = pump_flip gt first + 1 & pump_flip lt ncycles - 2
if bad eq 0 & ready & clean & inside
  let pump_skew = (skews[pump_flip] + skews[pump_flip - 1])/2
  let rx_skew = (skews[rx_flip] + skews[rx_first - 1])/2
  let det_skew = (skews[det_flip] + skews[det_first - 1])/2
  let offset = pump_skew - rx_skew
  echo "balance_ps = $&pump_skew"
  echo "receiver_ps = $&rx_skew"
  echo "detector_ps = $&det_skew"
  echo "offset_ps = $&offset"
else
  echo "pdcp: no offset, failed crossings $&bad, receivers ready $&ready, one flip each $&clean, pump turn inside $&inside"
end
rusage trantime
.endc
.end
