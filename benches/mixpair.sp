* mixpair bench: output phase against vc in each quadrant, 2.4 GHz

.include $ROOT/spice/mixpair.sp

.param fck=2.4g tck={1/fck} tedge=40p
.param vcm=1.45 tstart=80n tstep=4n
.param sel_i=0 sel_q=0

* feed the supplies from a 2 ns ramp
* An operating point at full supply does not converge at tt, and the bias cell
* starts late at ss_hot, so the levels begin at 80 ns.
vcc vcc 0 pwl(0 0 2n {vdd})
vdiv vccd 0 pwl(0 0 2n {vdd})

* bias references from a bias cell on its own supply
vbsup vbsup 0 pwl(0 0 2n {vdd})
xbias vbg ib_a ib_b ib_x ibd ibn4 ibn5 ibn6 ibn7 ibn8 ibn9 ibn10 ibn11 ibn12 ibn13 vbsup 0 bias

* drive the clock at CML levels through 50 ohm, rising crossing at tedge/2
vckp ckp_s 0 pulse({vdd-0.3} {vdd} 0 {tedge} {tedge} {tck/2-tedge} {tck})
vckn ckn_s 0 pulse({vdd} {vdd-0.3} 0 {tedge} {tedge} {tck/2-tedge} {tck})
rckp ckp_s ck_p 50
rckn ckn_s ck_n 50

xdiv ck_p ck_n i_p i_n q_p q_n ibd vccd 0 qdiv

* set the quadrant selects through 1 kohm
vsi si_s 0 {sel_i*vdd_logic}
vsib sib_s 0 {(1-sel_i)*vdd_logic}
vsq sq_s 0 {sel_q*vdd_logic}
vsqb sqb_s 0 {(1-sel_q)*vdd_logic}
rsi si_s sel_i 1k
rsib sib_s sel_i_b 1k
rsq sq_s sel_q 1k
rsqb sqb_s sel_q_b 1k

* step the control voltage (mV), one level every tstep after tstart: -250 -100 0 100 250
vcp vc_p 0 pwl(0 {vcm-0.125} {tstart+1*tstep} {vcm-0.125} {tstart+1*tstep+100p} {vcm-0.05}
+ {tstart+2*tstep} {vcm-0.05} {tstart+2*tstep+100p} {vcm}
+ {tstart+3*tstep} {vcm} {tstart+3*tstep+100p} {vcm+0.05}
+ {tstart+4*tstep} {vcm+0.05} {tstart+4*tstep+100p} {vcm+0.125})
vcn vc_n 0 pwl(0 {vcm+0.125} {tstart+1*tstep} {vcm+0.125} {tstart+1*tstep+100p} {vcm+0.05}
+ {tstart+2*tstep} {vcm+0.05} {tstart+2*tstep+100p} {vcm}
+ {tstart+3*tstep} {vcm} {tstart+3*tstep+100p} {vcm-0.05}
+ {tstart+4*tstep} {vcm-0.05} {tstart+4*tstep+100p} {vcm-0.125})

xdut i_p i_n q_p q_n sel_i sel_i_b sel_q sel_q_b vc_p vc_n out_p out_n ib_a ib_b ib_x vcc 0 mixpair

* load the output with an estimate of 20 fF per side, because no outbuf cell exists yet
xcp out_p 0 cparasitic C=20f
xcn out_n 0 cparasitic C=20f

.option method=trap
.control
set noaskquit
let tck = 1/2.4e9
let tstop = 80n + 5*4n
let phase = vector(20)
let icc = vector(4)
let duty_min = 100
let duty_max = 0
let q = 0

* run each quadrant in turn
while q < 4
  if q = 0
    alterparam sel_i=0
    alterparam sel_q=0
  end
  if q = 1
    alterparam sel_i=1
    alterparam sel_q=0
  end
  if q = 2
    alterparam sel_i=1
    alterparam sel_q=1
  end
  if q = 3
    alterparam sel_i=0
    alterparam sel_q=1
  end
  reset
  tran 8p $&tstop
  echo "progress: quadrant $&q done"
  let dout = v(out_p) - v(out_n)

  * average the phase of two successive rising edges, late in each step
  let k = 0
  while k < 5
    let t0 = 80n + (k + 1)*4n - 4*tck
    meas tran te1 when dout=0 rise=1 td=$&t0
    meas tran te2 when dout=0 rise=2 td=$&t0
    let p1 = 360*(te1 - 20p)/tck
    let p2 = 360*(te2 - 20p)/tck
    while p1 >= 360
      let p1 = p1 - 360
    end
    while p2 >= 360
      let p2 = p2 - 360
    end
    let d = p2 - p1
    if d > 180
      let d = d - 360
    end
    if d < -180
      let d = d + 360
    end
    let pm = p1 + d/2
    if pm < 0
      let pm = pm + 360
    end
    if pm >= 360
      let pm = pm - 360
    end
    let phase[5*q + k] = pm

    * measure the duty over two periods
    meas tran te3 when dout=0 rise=3 td=$&t0
    meas tran tf1 when dout=0 fall=1 td=$&te1
    meas tran tf2 when dout=0 fall=1 td=$&te2
    let duty = 100*((tf1 - te1) + (tf2 - te2))/(te3 - te1)
    if duty < duty_min
      let duty_min = duty
    end
    if duty > duty_max
      let duty_max = duty
    end
    let k = k + 1
  end
  meas tran ivcc avg i(vcc) from=80n to=$&tstop
  let icc[q] = -1000*ivcc
  let q = q + 1
end

* print the phase at every step
let phase_q0_m250 = phase[0]
echo "phase_q0_m250 = $&phase_q0_m250"
let phase_q0_m100 = phase[1]
echo "phase_q0_m100 = $&phase_q0_m100"
let phase_q0_0 = phase[2]
echo "phase_q0_0 = $&phase_q0_0"
let phase_q0_p100 = phase[3]
echo "phase_q0_p100 = $&phase_q0_p100"
let phase_q0_p250 = phase[4]
echo "phase_q0_p250 = $&phase_q0_p250"
let phase_q1_m250 = phase[5]
echo "phase_q1_m250 = $&phase_q1_m250"
let phase_q1_m100 = phase[6]
echo "phase_q1_m100 = $&phase_q1_m100"
let phase_q1_0 = phase[7]
echo "phase_q1_0 = $&phase_q1_0"
let phase_q1_p100 = phase[8]
echo "phase_q1_p100 = $&phase_q1_p100"
let phase_q1_p250 = phase[9]
echo "phase_q1_p250 = $&phase_q1_p250"
let phase_q2_m250 = phase[10]
echo "phase_q2_m250 = $&phase_q2_m250"
let phase_q2_m100 = phase[11]
echo "phase_q2_m100 = $&phase_q2_m100"
let phase_q2_0 = phase[12]
echo "phase_q2_0 = $&phase_q2_0"
let phase_q2_p100 = phase[13]
echo "phase_q2_p100 = $&phase_q2_p100"
let phase_q2_p250 = phase[14]
echo "phase_q2_p250 = $&phase_q2_p250"
let phase_q3_m250 = phase[15]
echo "phase_q3_m250 = $&phase_q3_m250"
let phase_q3_m100 = phase[16]
echo "phase_q3_m100 = $&phase_q3_m100"
let phase_q3_0 = phase[17]
echo "phase_q3_0 = $&phase_q3_0"
let phase_q3_p100 = phase[18]
echo "phase_q3_p100 = $&phase_q3_p100"
let phase_q3_p250 = phase[19]
echo "phase_q3_p250 = $&phase_q3_p250"

* print the boundary steps in ps
let d = phase_q1_p250 - phase_q0_p250
if d > 180
  let d = d - 360
end
if d < -180
  let d = d + 360
end
let step_01 = 1e12*tck*d/360
echo "step_01 = $&step_01"
let d = phase_q2_m250 - phase_q1_m250
if d > 180
  let d = d - 360
end
if d < -180
  let d = d + 360
end
let step_12 = 1e12*tck*d/360
echo "step_12 = $&step_12"
let d = phase_q3_p250 - phase_q2_p250
if d > 180
  let d = d - 360
end
if d < -180
  let d = d + 360
end
let step_23 = 1e12*tck*d/360
echo "step_23 = $&step_23"
let d = phase_q0_m250 - phase_q3_m250
if d > 180
  let d = d - 360
end
if d < -180
  let d = d + 360
end
let step_30 = 1e12*tck*d/360
echo "step_30 = $&step_30"

* print the duty range
echo "duty_min_pct = $&duty_min"
echo "duty_max_pct = $&duty_max"

* average the supply current over the quadrants
let icc_mean = mean(icc)
echo "icc_ma = $&icc_mean"
.endc
.end
