cp steps, leak, common mode and control limit

.param tb=416.667p tedge=40p tlogic=200p swing=0.3 settle=700 runend=2700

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
* 1 kohm. The pump is held with vc preset for the first settle cycles, so
* that the bias cell, the gate lines and the base-current sampler have
* settled, and the segments below are numbered by the bus cycle they start
* at after that: start in hold (0), settle (60), tracking up and down with
* pol 0 (110, 140) and pol 1 (170, 200), turbo up and down (230, 260), hold
* in turbo (290), then up, down and hold at -250, -200, -100, 0, 100, 200
* and 250 mV (320 to 1120, 40 cycles each), then the limits: turbo up
* (1160), tracking up (1260), turbo down (1300), turbo down (1312),
* tracking down (1412) and turbo up (1452), and from 1464 a hold in turbo
* at the limit to the end of the run, more than 1 us from the supply ramp.
vupp upp_s 0 pwl(0 {vdd} {(140+settle)*tb} {vdd} {(140+settle)*tb+tedge} {vdd-swing} 
+ {(170+settle)*tb} {vdd-swing} {(170+settle)*tb+tedge} {vdd} {(200+settle)*tb} {vdd} {(200+settle)*tb+tedge} {vdd-swing} 
+ {(230+settle)*tb} {vdd-swing} {(230+settle)*tb+tedge} {vdd} {(260+settle)*tb} {vdd} {(260+settle)*tb+tedge} {vdd-swing} 
+ {(290+settle)*tb} {vdd-swing} {(290+settle)*tb+tedge} {vdd} {(360+settle)*tb} {vdd} {(360+settle)*tb+tedge} {vdd-swing} 
+ {(400+settle)*tb} {vdd-swing} {(400+settle)*tb+tedge} {vdd} {(480+settle)*tb} {vdd} {(480+settle)*tb+tedge} {vdd-swing} 
+ {(520+settle)*tb} {vdd-swing} {(520+settle)*tb+tedge} {vdd} {(600+settle)*tb} {vdd} {(600+settle)*tb+tedge} {vdd-swing} 
+ {(640+settle)*tb} {vdd-swing} {(640+settle)*tb+tedge} {vdd} {(720+settle)*tb} {vdd} {(720+settle)*tb+tedge} {vdd-swing} 
+ {(760+settle)*tb} {vdd-swing} {(760+settle)*tb+tedge} {vdd} {(840+settle)*tb} {vdd} {(840+settle)*tb+tedge} {vdd-swing} 
+ {(880+settle)*tb} {vdd-swing} {(880+settle)*tb+tedge} {vdd} {(960+settle)*tb} {vdd} {(960+settle)*tb+tedge} {vdd-swing} 
+ {(1000+settle)*tb} {vdd-swing} {(1000+settle)*tb+tedge} {vdd} {(1080+settle)*tb} {vdd} {(1080+settle)*tb+tedge} {vdd-swing} 
+ {(1120+settle)*tb} {vdd-swing} {(1120+settle)*tb+tedge} {vdd} {(1300+settle)*tb} {vdd} {(1300+settle)*tb+tedge} {vdd-swing} 
+ {(1452+settle)*tb} {vdd-swing} {(1452+settle)*tb+tedge} {vdd})
vupn upn_s 0 pwl(0 {vdd-swing} {(140+settle)*tb} {vdd-swing} {(140+settle)*tb+tedge} {vdd} 
+ {(170+settle)*tb} {vdd} {(170+settle)*tb+tedge} {vdd-swing} {(200+settle)*tb} {vdd-swing} {(200+settle)*tb+tedge} {vdd} 
+ {(230+settle)*tb} {vdd} {(230+settle)*tb+tedge} {vdd-swing} {(260+settle)*tb} {vdd-swing} {(260+settle)*tb+tedge} {vdd} 
+ {(290+settle)*tb} {vdd} {(290+settle)*tb+tedge} {vdd-swing} {(360+settle)*tb} {vdd-swing} {(360+settle)*tb+tedge} {vdd} 
+ {(400+settle)*tb} {vdd} {(400+settle)*tb+tedge} {vdd-swing} {(480+settle)*tb} {vdd-swing} {(480+settle)*tb+tedge} {vdd} 
+ {(520+settle)*tb} {vdd} {(520+settle)*tb+tedge} {vdd-swing} {(600+settle)*tb} {vdd-swing} {(600+settle)*tb+tedge} {vdd} 
+ {(640+settle)*tb} {vdd} {(640+settle)*tb+tedge} {vdd-swing} {(720+settle)*tb} {vdd-swing} {(720+settle)*tb+tedge} {vdd} 
+ {(760+settle)*tb} {vdd} {(760+settle)*tb+tedge} {vdd-swing} {(840+settle)*tb} {vdd-swing} {(840+settle)*tb+tedge} {vdd} 
+ {(880+settle)*tb} {vdd} {(880+settle)*tb+tedge} {vdd-swing} {(960+settle)*tb} {vdd-swing} {(960+settle)*tb+tedge} {vdd} 
+ {(1000+settle)*tb} {vdd} {(1000+settle)*tb+tedge} {vdd-swing} {(1080+settle)*tb} {vdd-swing} {(1080+settle)*tb+tedge} {vdd} 
+ {(1120+settle)*tb} {vdd} {(1120+settle)*tb+tedge} {vdd-swing} {(1300+settle)*tb} {vdd-swing} {(1300+settle)*tb+tedge} {vdd} 
+ {(1452+settle)*tb} {vdd} {(1452+settle)*tb+tedge} {vdd-swing})
vpol pol_s 0 pwl(0 0 {(170+settle)*tb} 0 {(170+settle)*tb+tlogic} {vdd_logic} {(230+settle)*tb} {vdd_logic} {(230+settle)*tb+tlogic} 0)
vpolb polb_s 0 pwl(0 {vdd_logic} {(170+settle)*tb} {vdd_logic} {(170+settle)*tb+tlogic} 0 
+ {(230+settle)*tb} 0 {(230+settle)*tb+tlogic} {vdd_logic})
vturbo turbo_s 0 pwl(0 0 {(230+settle)*tb} 0 {(230+settle)*tb+tlogic} {vdd_logic} {(320+settle)*tb} {vdd_logic} {(320+settle)*tb+tlogic} 0 
+ {(1160+settle)*tb} 0 {(1160+settle)*tb+tlogic} {vdd_logic} {(1260+settle)*tb} {vdd_logic} {(1260+settle)*tb+tlogic} 0 
+ {(1300+settle)*tb} 0 {(1300+settle)*tb+tlogic} {vdd_logic} {(1412+settle)*tb} {vdd_logic} {(1412+settle)*tb+tlogic} 0 
+ {(1452+settle)*tb} 0 {(1452+settle)*tb+tlogic} {vdd_logic})
vturbob turbob_s 0 pwl(0 {vdd_logic} {(230+settle)*tb} {vdd_logic} {(230+settle)*tb+tlogic} 0 
+ {(320+settle)*tb} 0 {(320+settle)*tb+tlogic} {vdd_logic} {(1160+settle)*tb} {vdd_logic} {(1160+settle)*tb+tlogic} 0 
+ {(1260+settle)*tb} 0 {(1260+settle)*tb+tlogic} {vdd_logic} {(1300+settle)*tb} {vdd_logic} {(1300+settle)*tb+tlogic} 0 
+ {(1412+settle)*tb} 0 {(1412+settle)*tb+tlogic} {vdd_logic} {(1452+settle)*tb} {vdd_logic} {(1452+settle)*tb+tlogic} 0)
vhold hold_s 0 pwl(0 {vdd_logic} {(60+settle)*tb} {vdd_logic} {(60+settle)*tb+tlogic} 0 
+ {(290+settle)*tb} 0 {(290+settle)*tb+tlogic} {vdd_logic} {(320+settle)*tb} {vdd_logic} {(320+settle)*tb+tlogic} 0 
+ {(400+settle)*tb} 0 {(400+settle)*tb+tlogic} {vdd_logic} {(440+settle)*tb} {vdd_logic} {(440+settle)*tb+tlogic} 0 
+ {(520+settle)*tb} 0 {(520+settle)*tb+tlogic} {vdd_logic} {(560+settle)*tb} {vdd_logic} {(560+settle)*tb+tlogic} 0 
+ {(640+settle)*tb} 0 {(640+settle)*tb+tlogic} {vdd_logic} {(680+settle)*tb} {vdd_logic} {(680+settle)*tb+tlogic} 0 
+ {(760+settle)*tb} 0 {(760+settle)*tb+tlogic} {vdd_logic} {(800+settle)*tb} {vdd_logic} {(800+settle)*tb+tlogic} 0 
+ {(880+settle)*tb} 0 {(880+settle)*tb+tlogic} {vdd_logic} {(920+settle)*tb} {vdd_logic} {(920+settle)*tb+tlogic} 0 
+ {(1000+settle)*tb} 0 {(1000+settle)*tb+tlogic} {vdd_logic} {(1040+settle)*tb} {vdd_logic} {(1040+settle)*tb+tlogic} 0 
+ {(1120+settle)*tb} 0 {(1120+settle)*tb+tlogic} {vdd_logic} {(1160+settle)*tb} {vdd_logic} {(1160+settle)*tb+tlogic} 0 {(1464+settle)*tb} 0 {(1464+settle)*tb+tlogic} {vdd_logic})
vholdb holdb_s 0 pwl(0 0 {(60+settle)*tb} 0 {(60+settle)*tb+tlogic} {vdd_logic} {(290+settle)*tb} {vdd_logic} {(290+settle)*tb+tlogic} 0 
+ {(320+settle)*tb} 0 {(320+settle)*tb+tlogic} {vdd_logic} {(400+settle)*tb} {vdd_logic} {(400+settle)*tb+tlogic} 0 
+ {(440+settle)*tb} 0 {(440+settle)*tb+tlogic} {vdd_logic} {(520+settle)*tb} {vdd_logic} {(520+settle)*tb+tlogic} 0 
+ {(560+settle)*tb} 0 {(560+settle)*tb+tlogic} {vdd_logic} {(640+settle)*tb} {vdd_logic} {(640+settle)*tb+tlogic} 0 
+ {(680+settle)*tb} 0 {(680+settle)*tb+tlogic} {vdd_logic} {(760+settle)*tb} {vdd_logic} {(760+settle)*tb+tlogic} 0 
+ {(800+settle)*tb} 0 {(800+settle)*tb+tlogic} {vdd_logic} {(880+settle)*tb} {vdd_logic} {(880+settle)*tb+tlogic} 0 
+ {(920+settle)*tb} 0 {(920+settle)*tb+tlogic} {vdd_logic} {(1000+settle)*tb} {vdd_logic} {(1000+settle)*tb+tlogic} 0 
+ {(1040+settle)*tb} 0 {(1040+settle)*tb+tlogic} {vdd_logic} {(1120+settle)*tb} {vdd_logic} {(1120+settle)*tb+tlogic} 0 
+ {(1160+settle)*tb} 0 {(1160+settle)*tb+tlogic} {vdd_logic} {(1464+settle)*tb} {vdd_logic} {(1464+settle)*tb+tlogic} 0)
vpreset preset 0 pwl(0 0 {tedge} 1 {(6+settle)*tb} 1 {(6+settle)*tb+tedge} 0 {(60+settle)*tb} 0 {(60+settle)*tb+tedge} 1 {(116+settle)*tb} 1 {(116+settle)*tb+tedge} 0 {(140+settle)*tb} 0 {(140+settle)*tb+tedge} 1 {(146+settle)*tb} 1 {(146+settle)*tb+tedge} 0 {(170+settle)*tb} 0 {(170+settle)*tb+tedge} 1 {(176+settle)*tb} 1 {(176+settle)*tb+tedge} 0 {(200+settle)*tb} 0 {(200+settle)*tb+tedge} 1 {(206+settle)*tb} 1 {(206+settle)*tb+tedge} 0 {(230+settle)*tb} 0 {(230+settle)*tb+tedge} 1 {(236+settle)*tb} 1 {(236+settle)*tb+tedge} 0 {(260+settle)*tb} 0 {(260+settle)*tb+tedge} 1 {(266+settle)*tb} 1 {(266+settle)*tb+tedge} 0 {(290+settle)*tb} 0 {(290+settle)*tb+tedge} 1 {(296+settle)*tb} 1 {(296+settle)*tb+tedge} 0 {(320+settle)*tb} 0 {(320+settle)*tb+tedge} 1 {(340+settle)*tb} 1 {(340+settle)*tb+tedge} 0 {(360+settle)*tb} 0 {(360+settle)*tb+tedge} 1 {(380+settle)*tb} 1 {(380+settle)*tb+tedge} 0 {(400+settle)*tb} 0 {(400+settle)*tb+tedge} 1 {(420+settle)*tb} 1 {(420+settle)*tb+tedge} 0 {(440+settle)*tb} 0 {(440+settle)*tb+tedge} 1 {(460+settle)*tb} 1 {(460+settle)*tb+tedge} 0 {(480+settle)*tb} 0 {(480+settle)*tb+tedge} 1 {(500+settle)*tb} 1 {(500+settle)*tb+tedge} 0 {(520+settle)*tb} 0 {(520+settle)*tb+tedge} 1 {(540+settle)*tb} 1 {(540+settle)*tb+tedge} 0 {(560+settle)*tb} 0 {(560+settle)*tb+tedge} 1 {(580+settle)*tb} 1 {(580+settle)*tb+tedge} 0 {(600+settle)*tb} 0 {(600+settle)*tb+tedge} 1 {(620+settle)*tb} 1 {(620+settle)*tb+tedge} 0 {(640+settle)*tb} 0 {(640+settle)*tb+tedge} 1 {(660+settle)*tb} 1 {(660+settle)*tb+tedge} 0 {(680+settle)*tb} 0 {(680+settle)*tb+tedge} 1 {(700+settle)*tb} 1 {(700+settle)*tb+tedge} 0 {(720+settle)*tb} 0 {(720+settle)*tb+tedge} 1 {(740+settle)*tb} 1 {(740+settle)*tb+tedge} 0 {(760+settle)*tb} 0 {(760+settle)*tb+tedge} 1 {(780+settle)*tb} 1 {(780+settle)*tb+tedge} 0 {(800+settle)*tb} 0 {(800+settle)*tb+tedge} 1 {(820+settle)*tb} 1 {(820+settle)*tb+tedge} 0 {(840+settle)*tb} 0 {(840+settle)*tb+tedge} 1 {(860+settle)*tb} 1 {(860+settle)*tb+tedge} 0 {(880+settle)*tb} 0 {(880+settle)*tb+tedge} 1 {(900+settle)*tb} 1 {(900+settle)*tb+tedge} 0 {(920+settle)*tb} 0 {(920+settle)*tb+tedge} 1 {(940+settle)*tb} 1 {(940+settle)*tb+tedge} 0 {(960+settle)*tb} 0 {(960+settle)*tb+tedge} 1 {(980+settle)*tb} 1 {(980+settle)*tb+tedge} 0 {(1000+settle)*tb} 0 {(1000+settle)*tb+tedge} 1 {(1020+settle)*tb} 1 {(1020+settle)*tb+tedge} 0 {(1040+settle)*tb} 0 {(1040+settle)*tb+tedge} 1 {(1060+settle)*tb} 1 {(1060+settle)*tb+tedge} 0 {(1080+settle)*tb} 0 {(1080+settle)*tb+tedge} 1 {(1100+settle)*tb} 1 {(1100+settle)*tb+tedge} 0 {(1120+settle)*tb} 0 {(1120+settle)*tb+tedge} 1 {(1140+settle)*tb} 1 {(1140+settle)*tb+tedge} 0 {(1160+settle)*tb} 0 {(1160+settle)*tb+tedge} 1 {(1166+settle)*tb} 1 {(1166+settle)*tb+tedge} 0 {(1312+settle)*tb} 0 {(1312+settle)*tb+tedge} 1 {(1318+settle)*tb} 1 {(1318+settle)*tb+tedge} 0)
vtarget target vc_n pwl(0 0 {(229+settle)*tb} 0 {(229+settle)*tb+tedge} -0.06 {(259+settle)*tb} -0.06 {(259+settle)*tb+tedge} 0.06 {(289+settle)*tb} 0.06 {(289+settle)*tb+tedge} 0.1 {(319+settle)*tb} 0.1 {(319+settle)*tb+tedge} -0.25 {(439+settle)*tb} -0.25 {(439+settle)*tb+tedge} -0.2 {(559+settle)*tb} -0.2 {(559+settle)*tb+tedge} -0.1 {(679+settle)*tb} -0.1 {(679+settle)*tb+tedge} 0 {(799+settle)*tb} 0 {(799+settle)*tb+tedge} 0.1 {(919+settle)*tb} 0.1 {(919+settle)*tb+tedge} 0.2 {(1039+settle)*tb} 0.2 {(1039+settle)*tb+tedge} 0.25 {(1159+settle)*tb} 0.25 {(1159+settle)*tb+tedge} 0.15 {(1311+settle)*tb} 0.15 {(1311+settle)*tb+tedge} -0.15)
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
.csparam s0={settle}
.csparam tlast={runend}
.csparam vlogic={vdd_logic}
.csparam vswing={swing}
.control
save v(vc_p) v(vc_n) i(vib) i(vcc)
let tstop = tlast*tbus
tran 10p $&tstop 0 50p uic
echo "cp: transient done, measuring"
let vd = (v(vc_p)-v(vc_n))*1e3
let cm = (v(vc_p)+v(vc_n))/2
let bad = 0

* bias current from the bias cell, at the end of the settling time
let ib_raw = -1
let ta = (s0 - 10)*tbus
let tz = s0*tbus
meas tran ib_raw avg i(vib) from=$&ta to=$&tz
let ib_ua = ib_raw*1e6
if ib_ua lt 15 | ib_ua gt 25
  let bad = bad + 1
  echo "cp: ib of $&ib_ua uA is outside 15 to 25 uA"
end

* slope in mV a bus cycle over cycles 8 to 29.5 of each segment; the
* preset switch opens at cycle 6
compose first values 110 140 170 200 230 260 290
let gear = vector(7)
let k = 0
foreach name track_up_pol0_mv track_down_pol0_mv track_up_pol1_mv track_down_pol1_mv turbo_up_mv turbo_down_mv turbo_hold_mv
  let ta = (first[k] + s0 + 8)*tbus
  let tz = (first[k] + s0 + 29.5)*tbus
  let va = -1e9
  let vz = -1e9
  meas tran va find vd at=$&ta
  meas tran vz find vd at=$&tz
  if va gt -1e8 & vz gt -1e8
    let slope = (vz - va)/21.5
    let gear[k] = slope
    echo "$name = $&slope"
  else
    let bad = bad + 1
  end
  let k = k + 1
end

* turbo slew in mV/ns, the slower direction
let turbo_slew = gear[4]
if -gear[5] lt turbo_slew
  let turbo_slew = -gear[5]
end
let turbo_slew = turbo_slew/(tbus*1e9)
echo "turbo_slew_mv_ns = $&turbo_slew"

* common mode in the long hold at the limit, to the end of the run
let ta = (1470 + s0)*tbus
let tz = tlast*tbus
let high = -1
meas tran high max cm from=$&ta to=$&tz
let ta = (tlast - 20)*tbus
let cm_end = -1
meas tran cm_end avg cm from=$&ta to=$&tz
if high gt 0 & cm_end gt 0
  echo "cm_long_hold_max_v = $&high"
  echo "cm_long_hold_end_v = $&cm_end"
else
  let bad = bad + 1
end
let vd_end = -1e9
meas tran vd_end find vd at=$&tz
echo "vd_long_hold_end_mv = $&vd_end"

* Leak at each level: drift in hold, and the mean of the up and down
* slopes in tracking, as a share of the tracking step at 0 mV. Each
* 40-cycle segment is preset for 20 cycles, so the returned base
* current has settled, and measured over cycles 24 to 39.5.
let slopes = vector(21)
let k = 0
while k lt 21
  let ta = (320 + s0 + 40*k + 24)*tbus
  let tz = (320 + s0 + 40*k + 39.5)*tbus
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
  let ta = (first[k] + s0)*tbus
  let tz = (last[k] + s0)*tbus
  let low = -1
  meas tran low min cm from=$&ta to=$&tz
  if low gt 0
    echo "$name = $&low"
  else
    let bad = bad + 1
  end
  let k = k + 1
end
let ta = (120 + s0)*tbus
let tz = (229 + s0)*tbus
let cm_track = -1
meas tran cm_track avg cm from=$&ta to=$&tz
let ta = (240 + s0)*tbus
let tz = (289 + s0)*tbus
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
  let ta = (at[k] + s0 - 10)*tbus
  let tz = (at[k] + s0)*tbus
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
  let ta = (first[k] + s0)*tbus
  let tz = (first[k] + s0 + 10)*tbus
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
let ta = s0*tbus
let tend = (1460 + s0)*tbus
meas tran icc avg i(vcc) from=$&ta to=$&tend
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
