cp steps, leak, common mode and control limit

.param tb=416.667p tedge=40p tlogic=200p swing=0.3

* Supplies ramp up in 2 ns and the run starts with uic, because the
* operating point of the bias cell with the pump's feedback loops does not
* converge reliably. The pump and the bias cell are on vcc, the
* control-pair loads on vccl.
vcc vcc 0 pwl(0 0 2n {vdd})
vccl vccl 0 pwl(0 0 2n {vdd})

* bias cell, spare outputs parked on vcc
xbias vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 vcc vcc bias
vib ib0 ib 0

* Control pair of a mixer with its mirrored 400 uA tail. The collectors go
* to the emitters of the upper quad, whose conducting side sits one Vbe
* below the supply.
.subckt ctrlpair vc_p vc_n ib vcc gnd
xm0 ib ib gnd gnd sg13_hv_nmos w=10u l=1u ng=1 m=1
xm9 tc ib gnd gnd sg13_hv_nmos w=10u l=1u ng=1 m=20
xq13 ey vc_p tc gnd npn13G2 Nx=1
xq14 ex vc_n tc gnd npn13G2 Nx=1
xq15 vcc vcc ex gnd npn13G2 Nx=2
xq17 vcc vcc ey gnd npn13G2 Nx=2
xcw tc gnd cparasitic C=10f
.ends

* loads on vc: both mixers, a third pair for the boundary detector, wire
xmixa vc_p vc_n ib1 vccl 0 ctrlpair
xmixb vc_p vc_n ib2 vccl 0 ctrlpair
xqbd vc_p vc_n ib3 vccl 0 ctrlpair
xwire_p vc_p 0 cparasitic C=40f
xwire_n vc_n 0 cparasitic C=40f

* Up is a CML source through 50 ohm per side, the logic pairs come through
* 1 kohm. The run is in segments, numbered by the bus cycle they start at:
* start in hold (0), settle (60), tracking up and down with pol 0 (110,
* 140) and pol 1 (170, 200), turbo up and down (230, 260), hold in turbo
* (290), then up, down and hold at -250, -200, -100, 0, 100, 200 and 250 mV
* (320 to 1120, 40 cycles each), then the limits: turbo up (1160),
* tracking up (1260), turbo down (1300), turbo down (1312), tracking down
* (1412) and turbo up (1452).
vupp upp_s 0 pwl(0 {vdd} {140*tb} {vdd} {140*tb+tedge} {vdd-swing} 
+ {170*tb} {vdd-swing} {170*tb+tedge} {vdd} {200*tb} {vdd} {200*tb+tedge} {vdd-swing} 
+ {230*tb} {vdd-swing} {230*tb+tedge} {vdd} {260*tb} {vdd} {260*tb+tedge} {vdd-swing} 
+ {290*tb} {vdd-swing} {290*tb+tedge} {vdd} {360*tb} {vdd} {360*tb+tedge} {vdd-swing} 
+ {400*tb} {vdd-swing} {400*tb+tedge} {vdd} {480*tb} {vdd} {480*tb+tedge} {vdd-swing} 
+ {520*tb} {vdd-swing} {520*tb+tedge} {vdd} {600*tb} {vdd} {600*tb+tedge} {vdd-swing} 
+ {640*tb} {vdd-swing} {640*tb+tedge} {vdd} {720*tb} {vdd} {720*tb+tedge} {vdd-swing} 
+ {760*tb} {vdd-swing} {760*tb+tedge} {vdd} {840*tb} {vdd} {840*tb+tedge} {vdd-swing} 
+ {880*tb} {vdd-swing} {880*tb+tedge} {vdd} {960*tb} {vdd} {960*tb+tedge} {vdd-swing} 
+ {1000*tb} {vdd-swing} {1000*tb+tedge} {vdd} {1080*tb} {vdd} {1080*tb+tedge} {vdd-swing} 
+ {1120*tb} {vdd-swing} {1120*tb+tedge} {vdd} {1300*tb} {vdd} {1300*tb+tedge} {vdd-swing} 
+ {1452*tb} {vdd-swing} {1452*tb+tedge} {vdd})
vupn upn_s 0 pwl(0 {vdd-swing} {140*tb} {vdd-swing} {140*tb+tedge} {vdd} 
+ {170*tb} {vdd} {170*tb+tedge} {vdd-swing} {200*tb} {vdd-swing} {200*tb+tedge} {vdd} 
+ {230*tb} {vdd} {230*tb+tedge} {vdd-swing} {260*tb} {vdd-swing} {260*tb+tedge} {vdd} 
+ {290*tb} {vdd} {290*tb+tedge} {vdd-swing} {360*tb} {vdd-swing} {360*tb+tedge} {vdd} 
+ {400*tb} {vdd} {400*tb+tedge} {vdd-swing} {480*tb} {vdd-swing} {480*tb+tedge} {vdd} 
+ {520*tb} {vdd} {520*tb+tedge} {vdd-swing} {600*tb} {vdd-swing} {600*tb+tedge} {vdd} 
+ {640*tb} {vdd} {640*tb+tedge} {vdd-swing} {720*tb} {vdd-swing} {720*tb+tedge} {vdd} 
+ {760*tb} {vdd} {760*tb+tedge} {vdd-swing} {840*tb} {vdd-swing} {840*tb+tedge} {vdd} 
+ {880*tb} {vdd} {880*tb+tedge} {vdd-swing} {960*tb} {vdd-swing} {960*tb+tedge} {vdd} 
+ {1000*tb} {vdd} {1000*tb+tedge} {vdd-swing} {1080*tb} {vdd-swing} {1080*tb+tedge} {vdd} 
+ {1120*tb} {vdd} {1120*tb+tedge} {vdd-swing} {1300*tb} {vdd-swing} {1300*tb+tedge} {vdd} 
+ {1452*tb} {vdd} {1452*tb+tedge} {vdd-swing})
vpol pol_s 0 pwl(0 0 {170*tb} 0 {170*tb+tlogic} {vdd_logic} {230*tb} {vdd_logic} {230*tb+tlogic} 0)
vpolb polb_s 0 pwl(0 {vdd_logic} {170*tb} {vdd_logic} {170*tb+tlogic} 0 
+ {230*tb} 0 {230*tb+tlogic} {vdd_logic})
vturbo turbo_s 0 pwl(0 0 {230*tb} 0 {230*tb+tlogic} {vdd_logic} {320*tb} {vdd_logic} {320*tb+tlogic} 0 
+ {1160*tb} 0 {1160*tb+tlogic} {vdd_logic} {1260*tb} {vdd_logic} {1260*tb+tlogic} 0 
+ {1300*tb} 0 {1300*tb+tlogic} {vdd_logic} {1412*tb} {vdd_logic} {1412*tb+tlogic} 0 
+ {1452*tb} 0 {1452*tb+tlogic} {vdd_logic})
vturbob turbob_s 0 pwl(0 {vdd_logic} {230*tb} {vdd_logic} {230*tb+tlogic} 0 
+ {320*tb} 0 {320*tb+tlogic} {vdd_logic} {1160*tb} {vdd_logic} {1160*tb+tlogic} 0 
+ {1260*tb} 0 {1260*tb+tlogic} {vdd_logic} {1300*tb} {vdd_logic} {1300*tb+tlogic} 0 
+ {1412*tb} 0 {1412*tb+tlogic} {vdd_logic} {1452*tb} {vdd_logic} {1452*tb+tlogic} 0)
vhold hold_s 0 pwl(0 {vdd_logic} {60*tb} {vdd_logic} {60*tb+tlogic} 0 
+ {290*tb} 0 {290*tb+tlogic} {vdd_logic} {320*tb} {vdd_logic} {320*tb+tlogic} 0 
+ {400*tb} 0 {400*tb+tlogic} {vdd_logic} {440*tb} {vdd_logic} {440*tb+tlogic} 0 
+ {520*tb} 0 {520*tb+tlogic} {vdd_logic} {560*tb} {vdd_logic} {560*tb+tlogic} 0 
+ {640*tb} 0 {640*tb+tlogic} {vdd_logic} {680*tb} {vdd_logic} {680*tb+tlogic} 0 
+ {760*tb} 0 {760*tb+tlogic} {vdd_logic} {800*tb} {vdd_logic} {800*tb+tlogic} 0 
+ {880*tb} 0 {880*tb+tlogic} {vdd_logic} {920*tb} {vdd_logic} {920*tb+tlogic} 0 
+ {1000*tb} 0 {1000*tb+tlogic} {vdd_logic} {1040*tb} {vdd_logic} {1040*tb+tlogic} 0 
+ {1120*tb} 0 {1120*tb+tlogic} {vdd_logic} {1160*tb} {vdd_logic} {1160*tb+tlogic} 0)
vholdb holdb_s 0 pwl(0 0 {60*tb} 0 {60*tb+tlogic} {vdd_logic} {290*tb} {vdd_logic} {290*tb+tlogic} 0 
+ {320*tb} 0 {320*tb+tlogic} {vdd_logic} {400*tb} {vdd_logic} {400*tb+tlogic} 0 
+ {440*tb} 0 {440*tb+tlogic} {vdd_logic} {520*tb} {vdd_logic} {520*tb+tlogic} 0 
+ {560*tb} 0 {560*tb+tlogic} {vdd_logic} {640*tb} {vdd_logic} {640*tb+tlogic} 0 
+ {680*tb} 0 {680*tb+tlogic} {vdd_logic} {760*tb} {vdd_logic} {760*tb+tlogic} 0 
+ {800*tb} 0 {800*tb+tlogic} {vdd_logic} {880*tb} {vdd_logic} {880*tb+tlogic} 0 
+ {920*tb} 0 {920*tb+tlogic} {vdd_logic} {1000*tb} {vdd_logic} {1000*tb+tlogic} 0 
+ {1040*tb} 0 {1040*tb+tlogic} {vdd_logic} {1120*tb} {vdd_logic} {1120*tb+tlogic} 0 
+ {1160*tb} 0 {1160*tb+tlogic} {vdd_logic})
vpreset preset 0 pwl(0 0 {0*tb+tedge} 1 {6*tb} 1 {6*tb+tedge} 0 {60*tb} 0 {60*tb+tedge} 1 {116*tb} 1 {116*tb+tedge} 0 {140*tb} 0 {140*tb+tedge} 1 {146*tb} 1 {146*tb+tedge} 0 {170*tb} 0 {170*tb+tedge} 1 {176*tb} 1 {176*tb+tedge} 0 {200*tb} 0 {200*tb+tedge} 1 {206*tb} 1 {206*tb+tedge} 0 {230*tb} 0 {230*tb+tedge} 1 {236*tb} 1 {236*tb+tedge} 0 {260*tb} 0 {260*tb+tedge} 1 {266*tb} 1 {266*tb+tedge} 0 {290*tb} 0 {290*tb+tedge} 1 {296*tb} 1 {296*tb+tedge} 0 {320*tb} 0 {320*tb+tedge} 1 {340*tb} 1 {340*tb+tedge} 0 {360*tb} 0 {360*tb+tedge} 1 {380*tb} 1 {380*tb+tedge} 0 {400*tb} 0 {400*tb+tedge} 1 {420*tb} 1 {420*tb+tedge} 0 {440*tb} 0 {440*tb+tedge} 1 {460*tb} 1 {460*tb+tedge} 0 {480*tb} 0 {480*tb+tedge} 1 {500*tb} 1 {500*tb+tedge} 0 {520*tb} 0 {520*tb+tedge} 1 {540*tb} 1 {540*tb+tedge} 0 {560*tb} 0 {560*tb+tedge} 1 {580*tb} 1 {580*tb+tedge} 0 {600*tb} 0 {600*tb+tedge} 1 {620*tb} 1 {620*tb+tedge} 0 {640*tb} 0 {640*tb+tedge} 1 {660*tb} 1 {660*tb+tedge} 0 {680*tb} 0 {680*tb+tedge} 1 {700*tb} 1 {700*tb+tedge} 0 {720*tb} 0 {720*tb+tedge} 1 {740*tb} 1 {740*tb+tedge} 0 {760*tb} 0 {760*tb+tedge} 1 {780*tb} 1 {780*tb+tedge} 0 {800*tb} 0 {800*tb+tedge} 1 {820*tb} 1 {820*tb+tedge} 0 {840*tb} 0 {840*tb+tedge} 1 {860*tb} 1 {860*tb+tedge} 0 {880*tb} 0 {880*tb+tedge} 1 {900*tb} 1 {900*tb+tedge} 0 {920*tb} 0 {920*tb+tedge} 1 {940*tb} 1 {940*tb+tedge} 0 {960*tb} 0 {960*tb+tedge} 1 {980*tb} 1 {980*tb+tedge} 0 {1000*tb} 0 {1000*tb+tedge} 1 {1020*tb} 1 {1020*tb+tedge} 0 {1040*tb} 0 {1040*tb+tedge} 1 {1060*tb} 1 {1060*tb+tedge} 0 {1080*tb} 0 {1080*tb+tedge} 1 {1100*tb} 1 {1100*tb+tedge} 0 {1120*tb} 0 {1120*tb+tedge} 1 {1140*tb} 1 {1140*tb+tedge} 0 {1160*tb} 0 {1160*tb+tedge} 1 {1166*tb} 1 {1166*tb+tedge} 0 {1312*tb} 0 {1312*tb+tedge} 1 {1318*tb} 1 {1318*tb+tedge} 0)
vtarget target vc_n pwl(0 0 {229*tb} 0 {229*tb+tedge} -0.06 {259*tb} -0.06 {259*tb+tedge} 0.06 {289*tb} 0.06 {289*tb+tedge} 0.1 {319*tb} 0.1 {319*tb+tedge} -0.25 {439*tb} -0.25 {439*tb+tedge} -0.2 {559*tb} -0.2 {559*tb+tedge} -0.1 {679*tb} -0.1 {679*tb+tedge} 0 {799*tb} 0 {799*tb+tedge} 0.1 {919*tb} 0.1 {919*tb+tedge} 0.2 {1039*tb} 0.2 {1039*tb+tedge} 0.25 {1159*tb} 0.25 {1159*tb+tedge} 0.15 {1311*tb} 0.15 {1311*tb+tedge} -0.15)
rupp upp_s up_p 50
rupn upn_s up_n 50
rpol pol_s pol 1k
rpolb polb_s pol_b 1k
rturbo turbo_s turbo 1k
rturbob turbob_s turbo_b 1k
rhold hold_s hold 1k
rholdb holdb_s hold_b 1k

xdut up_p up_n pol pol_b turbo turbo_b hold hold_b vc_p vc_n ib vcc 0 cp

* Preset vc_p - vc_n through a switch in series with a source from vc_n.
* It sets the difference only, so the cell keeps its own common mode, and
* it is open (1 Tohm, no voltage across it) during every measurement.
.model preset_switch sw vt=0.5 vh=0.1 ron=50 roff=1e12
spreset vc_p target preset 0 preset_switch


.option method=trap reltol=1e-4
.csparam tbus={tb}
.csparam vlogic={vdd_logic}
.csparam vswing={swing}
.control
save v(vc_p) v(vc_n) i(vib) i(vcc)
tran 10p 610n 0 50p uic
echo "cp: transient done, measuring"
let vd = (v(vc_p)-v(vc_n))*1e3
let cm = (v(vc_p)+v(vc_n))/2
let bad = 0

* bias current from the bias cell
let ib_raw = -1
meas tran ib_raw avg i(vib) from=20n to=24n
let ib_ua = ib_raw*1e6
if ib_ua lt 15 | ib_ua gt 25
  let bad = bad + 1
  echo "cp: ib of $&ib_ua uA is outside 15 to 25 uA"
end

* slope in mV a bus cycle over cycles 8 to 29.5 of each segment; the
* preset switch opens at cycle 6
compose first values 110 140 170 200 230 260 290
let k = 0
foreach name track_up_pol0_mv track_down_pol0_mv track_up_pol1_mv track_down_pol1_mv turbo_up_mv turbo_down_mv turbo_hold_mv
  let ta = (first[k] + 8)*tbus
  let tz = (first[k] + 29.5)*tbus
  let va = -1e9
  let vz = -1e9
  meas tran va find vd at=$&ta
  meas tran vz find vd at=$&tz
  if va gt -1e8 & vz gt -1e8
    let slope = (vz - va)/21.5
    echo "$name = $&slope"
  else
    let bad = bad + 1
  end
  let k = k + 1
end

* Leak at each level: drift in hold, and the mean of the up and down
* slopes in tracking, as a share of the tracking step at 0 mV. Each
* 40-cycle segment is preset for 20 cycles, so the returned base
* current has settled, and measured over cycles 24 to 39.5.
let slopes = vector(21)
let k = 0
while k lt 21
  let ta = (320 + 40*k + 24)*tbus
  let tz = (320 + 40*k + 39.5)*tbus
  let va = -1e9
  let vz = -1e9
  meas tran va find vd at=$&ta
  meas tran vz find vd at=$&tz
  if va gt -1e8 & vz gt -1e8
    let slopes[k] = (vz - va)/15.5
  else
    let bad = bad + 1
  end
  let k = k + 1
end
let step = (slopes[9] - slopes[10])/2
echo "step_mv = $&step"
if step le 0
  let bad = bad + 1
  let step = 1
end
compose levels values 0 50 150 250 350 450 500
let worst_hold = 0
let worst_track = 0
let k = 0
while k lt 7
  let hold_pct = 100*slopes[3*k + 2]/step
  let track_pct = 100*(slopes[3*k] + slopes[3*k + 1])/2/step
  let level = levels[k] - 250
  echo "level $&level mV: hold $&hold_pct %, tracking $&track_pct % of a step"
  if abs(hold_pct) gt worst_hold
    let worst_hold = abs(hold_pct)
  end
  if abs(track_pct) gt worst_track
    let worst_track = abs(track_pct)
  end
  let k = k + 1
end

* common mode: lowest in each gear and in hold, and the shift with turbo
compose first values 110 230 290 1160
compose last values 230 290 320 1464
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
let ta = 120*tbus
let tz = 229*tbus
let cm_track = -1
meas tran cm_track avg cm from=$&ta to=$&tz
let ta = 240*tbus
let tz = 289*tbus
let cm_turbo = -1
meas tran cm_turbo avg cm from=$&ta to=$&tz
if cm_track gt 0 & cm_turbo gt 0
  let cm_shift = (cm_turbo - cm_track)*1e3
  echo "cm_shift_mv = $&cm_shift"
else
  let bad = bad + 1
end

* limit reached in each gear, and the slope as turbo leaves it
compose at values 1260 1412 1300 1452
let range = 1e9
let k = 0
foreach name limit_pos_mv limit_neg_mv limit_track_pos_mv limit_track_neg_mv
  let ta = (at[k] - 10)*tbus
  let tz = at[k]*tbus
  let level = -1e9
  meas tran level avg vd from=$&ta to=$&tz
  if level gt -1e8
    echo "$name = $&level"
    if abs(level) lt range
      let range = abs(level)
    end
  else
    let bad = bad + 1
  end
  let k = k + 1
end
compose first values 1301 1453
let k = 0
foreach name release_pos_mv release_neg_mv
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

* supply current of the pump and the bias cell
let icc = 1
let tend = 1460*tbus
meas tran icc avg i(vcc) from=0 to=$&tend
let icc_ma = -icc*1e3
echo "icc_ma = $&icc_ma"

if bad eq 0
  let leak = worst_hold
  if worst_track gt leak
    let leak = worst_track
  end
  echo "leak_hold_pct = $&worst_hold"
  echo "leak_track_pct = $&worst_track"
  echo "leak_pct = $&leak"
  echo "vc_range_mv = $&range"
else
  echo "cp: $&bad measurements failed"
end
rusage trantime
.endc
.end
