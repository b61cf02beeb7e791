cp slew, common mode, hold droop and control limit

.param tb=416.667p tedge=40p tlogic=200p swing=0.3
.param ncycles=856
.param itail=0.5m

* supplies
vcc vcc 0 {vdd}
vccl vccl 0 {vdd}

* ib as the bias cell makes it, 1.2 V over its 60 kohm rppd pair. The
* control limit is an ib drop across rppd, so an ideal 20 uA would move it
* with the resistor corner.
vbg bg 0 1.2
xrbg_a bg bg_m 0 rppd w=0.5e-6 l=15.25e-6 m=1 b=0
xrbg_b bg_m bg_s 0 rppd w=0.5e-6 l=100e-6 m=1 b=0
vbg_sense bg_s 0 0
fib vccl ib vbg_sense 1

* up, a CML source through 50 ohm per side
vupp upp_s 0 pwl(0 {vdd} {40*tb} {vdd} {40*tb+tedge} {vdd-swing}
+ {70*tb} {vdd-swing} {70*tb+tedge} {vdd} {100*tb} {vdd} {100*tb+tedge} {vdd-swing}
+ {130*tb} {vdd-swing} {130*tb+tedge} {vdd} {660*tb} {vdd} {660*tb+tedge} {vdd-swing}
+ {840*tb} {vdd-swing} {840*tb+tedge} {vdd})
vupn upn_s 0 pwl(0 {vdd-swing} {40*tb} {vdd-swing} {40*tb+tedge} {vdd}
+ {70*tb} {vdd} {70*tb+tedge} {vdd-swing} {100*tb} {vdd-swing} {100*tb+tedge} {vdd}
+ {130*tb} {vdd} {130*tb+tedge} {vdd-swing} {660*tb} {vdd-swing} {660*tb+tedge} {vdd}
+ {840*tb} {vdd} {840*tb+tedge} {vdd-swing})
rupp upp_s up_p 50
rupn upn_s up_n 50

* logic pairs through 1 kohm
vpol pol_s 0 pwl(0 0 {70*tb} 0 {70*tb+tlogic} {vdd_logic} {130*tb} {vdd_logic} {130*tb+tlogic} 0)
vpolb polb_s 0 pwl(0 {vdd_logic} {70*tb} {vdd_logic} {70*tb+tlogic} 0 {130*tb} 0 {130*tb+tlogic} {vdd_logic})
vturbo turbo_s 0 pwl(0 0 {130*tb} 0 {130*tb+tlogic} {vdd_logic}
+ {340*tb} {vdd_logic} {340*tb+tlogic} 0 {500*tb} 0 {500*tb+tlogic} {vdd_logic}
+ {600*tb} {vdd_logic} {600*tb+tlogic} 0 {660*tb} 0 {660*tb+tlogic} {vdd_logic}
+ {780*tb} {vdd_logic} {780*tb+tlogic} 0 {840*tb} 0 {840*tb+tlogic} {vdd_logic})
vturbob turbob_s 0 pwl(0 {vdd_logic} {130*tb} {vdd_logic} {130*tb+tlogic} 0
+ {340*tb} 0 {340*tb+tlogic} {vdd_logic} {500*tb} {vdd_logic} {500*tb+tlogic} 0
+ {600*tb} 0 {600*tb+tlogic} {vdd_logic} {660*tb} {vdd_logic} {660*tb+tlogic} 0
+ {780*tb} 0 {780*tb+tlogic} {vdd_logic} {840*tb} {vdd_logic} {840*tb+tlogic} 0)
vhold hold_s 0 pwl(0 {vdd_logic} {10*tb} {vdd_logic} {10*tb+tlogic} 0
+ {170*tb} 0 {170*tb+tlogic} {vdd_logic} {500*tb} {vdd_logic} {500*tb+tlogic} 0)
vholdb holdb_s 0 pwl(0 0 {10*tb} 0 {10*tb+tlogic} {vdd_logic}
+ {170*tb} {vdd_logic} {170*tb+tlogic} 0 {500*tb} 0 {500*tb+tlogic} {vdd_logic})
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

* Preset vc_p - vc_n through a switch in series with a source from vc_n.
* It sets the difference only, so the cell keeps its own common mode, and
* it is open (1 Tohm, no voltage across it) during every measurement.
.model preset_switch sw vt=0.5 vh=0.1 ron=50 roff=1e12
spreset vc_p target preset 0 preset_switch
vtarget target vc_n pwl(0 0 {178*tb} 0 {178*tb+tedge} 0.15
+ {218*tb} 0.15 {218*tb+tedge} -0.15 {258*tb} -0.15 {258*tb+tedge} 0.2
+ {298*tb} 0.2 {298*tb+tedge} -0.2 {338*tb} -0.2 {338*tb+tedge} 0.15
+ {378*tb} 0.15 {378*tb+tedge} -0.15 {418*tb} -0.15 {418*tb+tedge} 0.2
+ {458*tb} 0.2 {458*tb+tedge} -0.2 {498*tb} -0.2 {498*tb+tedge} 0.2
+ {678*tb} 0.2 {678*tb+tedge} -0.2)
vpreset preset 0 pwl(0 1 {6*tb} 1 {6*tb+tedge} 0
+ {180*tb} 0 {180*tb+tedge} 1 {186*tb} 1 {186*tb+tedge} 0
+ {220*tb} 0 {220*tb+tedge} 1 {226*tb} 1 {226*tb+tedge} 0
+ {260*tb} 0 {260*tb+tedge} 1 {266*tb} 1 {266*tb+tedge} 0
+ {300*tb} 0 {300*tb+tedge} 1 {306*tb} 1 {306*tb+tedge} 0
+ {340*tb} 0 {340*tb+tedge} 1 {346*tb} 1 {346*tb+tedge} 0
+ {380*tb} 0 {380*tb+tedge} 1 {386*tb} 1 {386*tb+tedge} 0
+ {420*tb} 0 {420*tb+tedge} 1 {426*tb} 1 {426*tb+tedge} 0
+ {460*tb} 0 {460*tb+tedge} 1 {466*tb} 1 {466*tb+tedge} 0
+ {500*tb} 0 {500*tb+tedge} 1 {506*tb} 1 {506*tb+tedge} 0
+ {680*tb} 0 {680*tb+tedge} 1 {686*tb} 1 {686*tb+tedge} 0)

.option method=trap reltol=1e-4
.tran 8p {ncycles*tb} 0 8p
.csparam tbus={tb}
.control
run
echo "cp: transient done, measuring"
let vd = (v(vc_p)-v(vc_n))*1e3
let cm = (v(vc_p)+v(vc_n))/2
let bad = 0

* slopes in mV a bus cycle, tracking with both polarities, then turbo
compose first values 30 50 80 110 140
compose last values 40 70 100 130 170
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

* lowest common mode in each gear and state
compose first values 15 140 170 510
compose last values 130 170 500 856
let k = 0
foreach name cm_track_v cm_turbo_v cm_hold_v cm_limit_v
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

* Droop in hold after each preset, turbo gear first, then tracking gear.
* It is counted positive toward zero, and the largest of the four windows
* at each level is printed.
compose first values 196 276 236 316 356 436 396 476
let droop150 = 0
let droop200 = 0
let failed = 0
let k = 0
while k lt 8
  let ta = first[k]*tbus
  let tz = (first[k] + 24)*tbus
  let va = -1e9
  let vz = -1e9
  meas tran va find vd at=$&ta
  meas tran vz find vd at=$&tz
  if va gt -1e8 & vz gt -1e8
    let rate = (vz - va)/(tz - ta)*1e-6
    if va gt 0
      let rate = -rate
    end
    echo "hold from $&va mV: $&rate mV/us toward zero"
    if abs(va) lt 175
      if abs(rate) gt abs(droop150)
        let droop150 = rate
      end
    else
      if abs(rate) gt abs(droop200)
        let droop200 = rate
      end
    end
  else
    let failed = failed + 1
  end
  let k = k + 1
end
if failed eq 0
  echo "droop150_mv_per_us = $&droop150"
  echo "droop200_mv_per_us = $&droop200"
end

* limit reached by turbo, then by tracking, held in one direction
compose at values 600 660 780 840
let k = 0
foreach name limit_pos_mv limit_track_pos_mv limit_neg_mv limit_track_neg_mv
  let ta = (at[k] - 10)*tbus
  let tz = at[k]*tbus
  let level = -1e9
  meas tran level avg vd from=$&ta to=$&tz
  if level gt -1e8
    echo "$name = $&level"
  else
    let bad = bad + 1
  end
  let k = k + 1
end

* slope over the first 10 cycles after turbo turns back from each limit
compose first values 662 842
let k = 0
foreach name release_pos_mv_per_cycle release_neg_mv_per_cycle
  let ta = first[k]*tbus
  let tz = (first[k] + 10)*tbus
  let va = -1e9
  let vz = -1e9
  meas tran va find vd at=$&ta
  meas tran vz find vd at=$&tz
  if va gt -1e8 & vz gt -1e8
    let slope = (vz - va)/10
    echo "$name = $&slope"
  else
    let bad = bad + 1
  end
  let k = k + 1
end

* supply current of the cell alone
let icc = 1
let tend = 855*tbus
meas tran icc avg i(vcc) from=0 to=$&tend
let icc_ma = -icc*1e3
echo "icc_ma = $&icc_ma"
if bad gt 0
  echo "cp: $&bad measurements failed"
end
.endc
.end
