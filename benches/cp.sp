cp slew, common mode, hold and range

.param tb=416.667p tedge=40p tlogic=200p swing=0.3
.param ncycles=760
.param itail=0.5m

* supplies, dut apart from its loads
vcc vcc 0 {vdd}
vccl vccl 0 {vdd}
iib vccl ib 20u

* up, a CML source through 50 ohm per side; logic pairs through 1 kohm
vupp upp_s 0 pwl(0 {vdd} {40*tb} {vdd} {40*tb+tedge} {vdd-swing} {70*tb} {vdd-swing} {70*tb+tedge} {vdd} {100*tb} {vdd} {100*tb+tedge} {vdd-swing} {130*tb} {vdd-swing} {130*tb+tedge} {vdd} {280*tb} {vdd} {280*tb+tedge} {vdd-swing} {480*tb} {vdd-swing} {480*tb+tedge} {vdd})
vupn upn_s 0 pwl(0 {vdd-swing} {40*tb} {vdd-swing} {40*tb+tedge} {vdd} {70*tb} {vdd} {70*tb+tedge} {vdd-swing} {100*tb} {vdd-swing} {100*tb+tedge} {vdd} {130*tb} {vdd} {130*tb+tedge} {vdd-swing} {280*tb} {vdd-swing} {280*tb+tedge} {vdd} {480*tb} {vdd} {480*tb+tedge} {vdd-swing})
vpol pol_s 0 pwl(0 0 {70*tb} 0 {70*tb+tlogic} {vdd_logic} {130*tb} {vdd_logic} {130*tb+tlogic} 0)
vpolb polb_s 0 pwl(0 {vdd_logic} {70*tb} {vdd_logic} {70*tb+tlogic} 0 {130*tb} 0 {130*tb+tlogic} {vdd_logic})
vturbo turbo_s 0 pwl(0 0 {130*tb} 0 {130*tb+tlogic} {vdd_logic} {230*tb} {vdd_logic} {230*tb+tlogic} 0 {280*tb} 0 {280*tb+tlogic} {vdd_logic})
vturbob turbob_s 0 pwl(0 {vdd_logic} {130*tb} {vdd_logic} {130*tb+tlogic} 0 {230*tb} 0 {230*tb+tlogic} {vdd_logic} {280*tb} {vdd_logic} {280*tb+tlogic} 0)
vhold hold_s 0 pwl(0 {vdd_logic} {10*tb} {vdd_logic} {10*tb+tlogic} 0 {180*tb} 0 {180*tb+tlogic} {vdd_logic} {280*tb} {vdd_logic} {280*tb+tlogic} 0)
vholdb holdb_s 0 pwl(0 0 {10*tb} 0 {10*tb+tlogic} {vdd_logic} {180*tb} {vdd_logic} {180*tb+tlogic} 0 {280*tb} 0 {280*tb+tlogic} {vdd_logic})
rupp upp_s up_p 50
rupn upn_s up_n 50
rpol pol_s pol 1k
rpolb polb_s pol_b 1k
rturbo turbo_s turbo 1k
rturbob turbob_s turbo_b 1k
rhold hold_s hold 1k
rholdb holdb_s hold_b 1k

xdut up_p up_n pol pol_b turbo turbo_b hold hold_b vc_p vc_n ib vcc 0 cp

* loads on vc: three control pairs, undegenerated, with mixer-like tails.
* They stand in for the mixer and qbd cells, whose operating point did not
* converge in this deck.
xqa1 vccl vc_p ea 0 npn13G2 Nx=1
xqa2 vccl vc_n ea 0 npn13G2 Nx=1
ita ea 0 {itail}
xqb1 vccl vc_p eb 0 npn13G2 Nx=1
xqb2 vccl vc_n eb 0 npn13G2 Nx=1
itb eb 0 {itail}
xqc1 vccl vc_p ec 0 npn13G2 Nx=1
xqc2 vccl vc_n ec 0 npn13G2 Nx=1
itc ec 0 {itail}

.ic v(vc_p)={vdd-0.9} v(vc_n)={vdd-0.9}
.option method=trap reltol=1e-4
.tran 8p {ncycles*tb} 0 8p
.csparam tbus={tb}
.control
run
let vd = (v(vc_p)-v(vc_n))*1e3
let cm = (v(vc_p)+v(vc_n))/2
let bad = 0

* slopes in mV a bus cycle, between two cycle marks
compose first values 25 50 80 110 140
compose last values 40 70 100 130 180
let k = 0
foreach name track_up_pol0_mv_per_cycle track_down_pol0_mv_per_cycle track_up_pol1_mv_per_cycle track_down_pol1_mv_per_cycle turbo_mv_per_cycle
  let ta = first[k]*tbus
  let tz = last[k]*tbus
  let va = -1e9
  let vz = -1e9
  meas tran va find vd at=$&ta
  meas tran vz find vd at=$&tz
  if va gt -1e8 & vz gt -1e8
    let slope = (vz - va)/(last[k] - first[k])
    echo "$name = $&slope"
  else
    let bad = bad + 1
  end
  let k = k + 1
end

* common mode, lowest value in each mode
compose first values 15 140 190
compose last values 130 180 280
let k = 0
foreach name cm_track_v cm_turbo_v cm_hold_v
  let ta = first[k]*tbus
  let tz = last[k]*tbus
  let low = -1
  meas tran low min cm from=$&ta to=$&tz
  if low gt 0
    echo "$name = $&low"
  else
    let bad = bad + 1
  end
  let k = k + 1
end

* droop in hold, the faster of the two gears
let droop = 0
compose first values 190 240
compose last values 230 280
let k = 0
while k lt 2
  let ta = first[k]*tbus
  let tz = last[k]*tbus
  let va = -1e9
  let vz = -1e9
  meas tran va find vd at=$&ta
  meas tran vz find vd at=$&tz
  if va gt -1e8 & vz gt -1e8
    let rate = (vz - va)/(tz - ta)*1e-6
    echo "hold window $&k from $&va mV: $&rate mV/us"
    if abs(rate) gt abs(droop)
      let droop = rate
    end
  else
    let bad = bad + 1
  end
  let k = k + 1
end
if bad eq 0
  echo "droop_mv_per_us = $&droop"
end

* range, reached by turbo in 200 cycles down, then 280 cycles up
let ta = 759*tbus
let tz = 479*tbus
let va = -1e9
let vz = -1e9
meas tran va find vd at=$&ta
meas tran vz find vd at=$&tz
if va gt -1e8 & vz gt -1e8
  echo "range_pos_mv = $&va"
  echo "range_neg_mv = $&vz"
end

* supply current of the cell alone
let icc = 1
let tend = 759*tbus
meas tran icc avg i(vcc) from=0 to=$&tend
let icc_ma = -icc*1e3
echo "icc_ma = $&icc_ma"
.endc
.end
