pdrx sampling offset and decision window

.param tbit=416.667p tedge=40p swing=0.3
.param creep=1p skew0=-30p cycles=64
.param tstart=400p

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

* d, the same clock from a second source one creep longer per period,
* so its delay against ck grows by exactly one creep every cycle
vdp dp_s 0 pulse({vdd-swing} {vdd} {tstart+skew0} {tedge} {tedge} {(tbit+creep)/2-tedge} {tbit+creep})
vdn dn_s 0 pulse({vdd} {vdd-swing} {tstart+skew0} {tedge} {tedge} {(tbit+creep)/2-tedge} {tbit+creep})
rdp dp_s d_p 50
rdn dn_s d_n 50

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
.control
set wr_singlescale
run

* find the flip, cycle by cycle
let ckd = v(ck_p)-v(ck_n)
let dd = v(d_p)-v(d_n)
let qd = v(q_p)-v(q_n)
let last = 1
let flip = 0
let skew_flip = 0
let late = 0
let bad = 0
let k = 3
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
  let tmid = tck + 0.5*tb
  let tend = tck + 0.95*tb
  let qmid = 0
  let qend = 0
  meas tran qmid find qd at=$&tmid
  meas tran qend find qd at=$&tend
  let skew = (tdd - tck)*1e12
  let bit = qend gt 0
  if abs(qmid) lt 0.5*abs(qend) | qmid*qend lt 0
    let late = late + 1
  end
  if bit eq 0 & last eq 1 & flip eq 0
    let flip = k
    let skew_flip = skew - 0.5
  end
  let last = bit
  echo "cycle $&k skew_ps $&skew q_mid $&qmid q_end $&qend"
  let k = k + 1
end

* report
let icc_avg = 1
meas tran icc_avg avg i(vcc) from=1n to=20n
if bad eq 0 & flip gt 0
  echo "offset_ps = $&skew_flip"
  let width_ps = late*1
  echo "width_ps = $&width_ps"
end
if icc_avg lt 0
  let icc_ma = -icc_avg*1e3
  echo "icc_ma = $&icc_ma"
end
.endc
.end
