pdrx flip points going up and down, offset and decision window

.param tbit=416.667p tedge=40p swing=0.3
.param rate=0.1p skewlo=-16p lead=20 nramp=300 tail=4
.param tstart=400p cycles={lead+2*nramp+tail}

* supplies, dut apart from its loads
vcc vcc 0 {vdd}
vccl vccl 0 {vdd}
vddl vddl 0 {vdd_logic}
iib vccl ib 20u

* ck, 2.4 GHz CML through 50 ohm per side
vckp ckp_s 0 pulse({vdd-swing} {vdd} {tstart} {tedge} {tedge} {tbit/2-tedge} {tbit})
vckn ckn_s 0 pulse({vdd} {vdd-swing} {tstart} {tedge} {tedge} {tbit/2-tedge} {tbit})
rckp ckp_s ck_p 50
rckn ckn_s ck_n 50
xwckp ck_p 0 cparasitic C=20f
xwckn ck_n 0 cparasitic C=20f

* d, the same clock with its skew against ck held at skewlo for lead
* cycles, then raised by rate every cycle for nramp cycles and lowered
* back at the same rate. Skew is d minus ck, so a positive skew is d late.
* d already high at the ck edge (negative skew) decides 1 (q_p above q_n).
.param tup={tstart+lead*tbit} tramp={nramp*tbit}
.func skew(t) {skewlo+rate/tbit*(min(max(t-tup,0),tramp)-min(max(t-tup-tramp,0),tramp))}
.func phase(x) {x-tbit*floor(x/tbit)}
.func level(p) {max(0,min(1,min(p/tedge,(tbit/2+tedge-p)/tedge)))}
.func dclock(x) {x<0 ? 0 : level(phase(x))}
bdp dp_s 0 v={vdd-swing}+{swing}*dclock(time-{tstart}-skew(time))
bdn dn_s 0 v={vdd}-{swing}*dclock(time-{tstart}-skew(time))
rdp dp_s d_p 50
rdn dn_s d_n 50
xwdp d_p 0 cparasitic C=20f
xwdn d_n 0 cparasitic C=20f

xdut d_p d_n ck_p ck_n q_p q_n ib vcc 0 pdrx

* loads on q: the pump's up input and the detector's converter
xcp q_p q_n 0 vddl 0 vddl 0 vddl vc_p vc_n ibcp vccl 0 cp
iibcp vccl ibcp 20u
xconv q_p q_n pd_out pd_ok ibconv vccl vddl 0 cml2cmos
iibconv vccl ibconv 20u

.option method=trap reltol=1e-4
.tran 8p {tstart+cycles*tbit} 0 8p
.csparam tb={tbit}
.csparam ncycles={cycles}
.csparam up_first={lead+1}
.csparam turn={lead+nramp+1}
.csparam down_last={lead+2*nramp+1}
.csparam step_ps={rate*1e12}
.control
set wr_singlescale
run

* read skew and decision, cycle by cycle
let ckd = v(ck_p)-v(ck_n)
let dd = v(d_p)-v(d_n)
let qd = v(q_p)-v(q_n)
let skews = vector(ncycles + 1)*0
let bits = vector(ncycles + 1)*0
let ends = vector(ncycles + 1)*0
let late = 0
let bad = 0
let k = 1
while k le down_last
  let tck = -1
  let tdd = -1
  meas tran tck when ckd=0 rise=$&k
  meas tran tdd when dd=0 rise=$&k
  if tck lt 0 | tdd lt 0
    let bad = bad + 1
    let k = k + 1
    continue
  end
  let tmid = tck + 0.5*tb
  let tend = tck + 0.95*tb
  let qmid = 0
  let qend = 0
  meas tran qmid find qd at=$&tmid
  meas tran qend find qd at=$&tend
  let skews[k] = (tdd - tck)*1e12
  let bits[k] = qend gt 0
  let ends[k] = abs(qend)
  if k ge up_first & (abs(qmid) lt 0.5*abs(qend) | qmid*qend lt 0)
    let late = late + 1
  end
  let k = k + 1
end

* find one flip on each ramp: 1 to 0 going up, 0 to 1 going down
let up_changes = 0
let up_flip = 0
let k = up_first + 1
while k le turn
  if bits[k] ne bits[k - 1]
    let up_changes = up_changes + 1
    let up_flip = k
  end
  let k = k + 1
end
let down_changes = 0
let down_flip = 0
let k = turn + 1
while k le down_last
  if bits[k] ne bits[k - 1]
    let down_changes = down_changes + 1
    let down_flip = k
  end
  let k = k + 1
end
let clean = bits[up_first] eq 1 & bits[turn] eq 0 & bits[down_last] eq 1 & up_changes eq 1 & down_changes eq 1
let ready = ends[up_first] gt 0.05 & ends[turn] gt 0.05 & ends[down_last] gt 0.05
echo "pdrx: decision changes $&up_changes going up, $&down_changes going down"

* report only a clean pair of ramps. Up minus down is positive when the
* receiver keeps its last decision. The figure is its size, because a
* negative figure under a lone max fails.
if bad eq 0 & clean & ready
  let flip_up = (skews[up_flip] + skews[up_flip - 1])/2
  let flip_down = (skews[down_flip] + skews[down_flip - 1])/2
  let offset = (flip_up + flip_down)/2
  let hysteresis = flip_up - flip_down
  echo "pdrx: flip going up at cycle $&up_flip, going down at cycle $&down_flip"
  echo "pdrx: up minus down is $&hysteresis ps"
  let hysteresis = abs(hysteresis)
  let width_ps = late*step_ps/2
  echo "flip_up_ps = $&flip_up"
  echo "flip_down_ps = $&flip_down"
  echo "hysteresis_ps = $&hysteresis"
  echo "offset_ps = $&offset"
  echo "width_ps = $&width_ps"
else
  echo "pdrx: no flip points, failed crossings $&bad, one flip each way $&clean, full-size decisions $&ready"
end

* take the headroom of every npn13G2 in pdrx, Q1 to Q16 in order
let vce = vector(16)*0
let vbc = vector(16)*0
let vce[0] = vecmax(v(vcc)-v(xdut.ckf_p))
let vbc[0] = vecmax(v(ck_p)-v(vcc))
let vce[1] = vecmax(v(vcc)-v(xdut.ckf_n))
let vbc[1] = vecmax(v(ck_n)-v(vcc))
let vce[2] = vecmax(v(xdut.em_t)-v(xdut.tm))
let vbc[2] = vecmax(v(xdut.ckf_n)-v(xdut.em_t))
let vce[3] = vecmax(v(xdut.em_h)-v(xdut.tm))
let vbc[3] = vecmax(v(xdut.ckf_p)-v(xdut.em_h))
let vce[4] = vecmax(v(xdut.m_n)-v(xdut.em_t))
let vbc[4] = vecmax(v(d_p)-v(xdut.m_n))
let vce[5] = vecmax(v(xdut.m_p)-v(xdut.em_t))
let vbc[5] = vecmax(v(d_n)-v(xdut.m_p))
let vce[6] = vecmax(v(xdut.m_n)-v(xdut.em_h))
let vbc[6] = vecmax(v(xdut.m_p)-v(xdut.m_n))
let vce[7] = vecmax(v(xdut.m_p)-v(xdut.em_h))
let vbc[7] = vecmax(v(xdut.m_n)-v(xdut.m_p))
let vce[8] = vecmax(v(xdut.es_t)-v(xdut.ts))
let vbc[8] = vecmax(v(xdut.ckf_p)-v(xdut.es_t))
let vce[9] = vecmax(v(xdut.es_h)-v(xdut.ts))
let vbc[9] = vecmax(v(xdut.ckf_n)-v(xdut.es_h))
let vce[10] = vecmax(v(q_n)-v(xdut.es_t))
let vbc[10] = vecmax(v(xdut.m_tap_p)-v(q_n))
let vce[11] = vecmax(v(q_p)-v(xdut.es_t))
let vbc[11] = vecmax(v(xdut.m_tap_n)-v(q_p))
let vce[12] = vecmax(v(q_n)-v(xdut.es_h))
let vbc[12] = vecmax(v(xdut.q_tap_p)-v(q_n))
let vce[13] = vecmax(v(q_p)-v(xdut.es_h))
let vbc[13] = vecmax(v(xdut.q_tap_n)-v(q_p))
let vce[14] = vecmax(v(q_p)-v(xdut.m_tap_p))
let vbc[14] = vecmax(v(xdut.m_tap_p)-v(q_p))
let vce[15] = vecmax(v(q_n)-v(xdut.m_tap_n))
let vbc[15] = vecmax(v(xdut.m_tap_n)-v(q_n))
let vce_max_v = vecmax(vce)
let vbc_max_v = vecmax(vbc)
echo "vce_max_v = $&vce_max_v"
echo "vbc_max_v = $&vbc_max_v"

* supply current
let icc_avg = 1
meas tran icc_avg avg i(vcc) from=1n to=20n
if icc_avg lt 0
  let icc_ma = -icc_avg*1e3
  echo "icc_ma = $&icc_ma"
end
rusage trantime
.endc
.end
