* mixer bench: phase against vc, quadrature 1.2 GHz inputs

.param fin=1.2g tin={1/fin} tedge=40p
.param vcm=1.45 tstep=5n

* feed the supplies
vcc vcc 0 {vdd}
vload vccl 0 {vdd}
vlogic vlog 0 {vdd_logic}

* bias references from a bias cell on its own supply
vbsup vbsup 0 {vdd}
xbias vbg ib ibl ibn2 ibn3 ibn4 ibn5 ibn6 ibn7 ibn8 ibn9 ibn10 ibn11 ibn12 ibn13 vbsup 0 bias

* drive slot X and slot Y (lagging by 90 degrees) at CML levels through 50 ohm
vxp xp_s 0 pulse({vdd} {vdd-0.3} {tin/2} {tedge} {tedge} {tin/2-tedge} {tin})
vxn xn_s 0 pulse({vdd-0.3} {vdd} {tin/2} {tedge} {tedge} {tin/2-tedge} {tin})
vyp yp_s 0 pulse({vdd} {vdd-0.3} {tin*3/4} {tedge} {tedge} {tin/2-tedge} {tin})
vyn yn_s 0 pulse({vdd-0.3} {vdd} {tin*3/4} {tedge} {tedge} {tin/2-tedge} {tin})
rxp xp_s x_p 50
rxn xn_s x_n 50
ryp yp_s y_p 50
ryn yn_s y_n 50

* step the control voltage (mV), one level every tstep: -300 -200 -100 0 100 200 300 -250 250
* The last two steps put the weight of slot X at 0.5 % and toggle its sign. The offset of
* 5.3 VT is added by bsmall, because it must follow the corner's temperature.
vcp vc_p0 0 pwl(0 {vcm-0.15} {1*tstep} {vcm-0.15} {1*tstep+100p} {vcm-0.1}
+ {2*tstep} {vcm-0.1} {2*tstep+100p} {vcm-0.05} {3*tstep} {vcm-0.05} {3*tstep+100p} {vcm}
+ {4*tstep} {vcm} {4*tstep+100p} {vcm+0.05} {5*tstep} {vcm+0.05} {5*tstep+100p} {vcm+0.1}
+ {6*tstep} {vcm+0.1} {6*tstep+100p} {vcm+0.15}
+ {7*tstep} {vcm+0.15} {7*tstep+100p} {vcm-0.125}
+ {8*tstep} {vcm-0.125} {8*tstep+100p} {vcm+0.125}
+ {9*tstep} {vcm+0.125} {9*tstep+100p} {vcm}
+ {10*tstep} {vcm} {10*tstep+100p} {vcm})
vcn vc_n0 0 pwl(0 {vcm+0.15} {1*tstep} {vcm+0.15} {1*tstep+100p} {vcm+0.1}
+ {2*tstep} {vcm+0.1} {2*tstep+100p} {vcm+0.05} {3*tstep} {vcm+0.05} {3*tstep+100p} {vcm}
+ {4*tstep} {vcm} {4*tstep+100p} {vcm-0.05} {5*tstep} {vcm-0.05} {5*tstep+100p} {vcm-0.1}
+ {6*tstep} {vcm-0.1} {6*tstep+100p} {vcm-0.15}
+ {7*tstep} {vcm-0.15} {7*tstep+100p} {vcm+0.125}
+ {8*tstep} {vcm+0.125} {8*tstep+100p} {vcm-0.125}
+ {9*tstep} {vcm-0.125} {9*tstep+100p} {vcm}
+ {10*tstep} {vcm} {10*tstep+100p} {vcm})
bsmall vsmall 0 v = time > 9*5n ? 5.3*1.380649e-23*(temper + 273.15)/1.602176634e-19 : 0
ecp vc_p vc_p0 vsmall 0 0.5
ecn vc_n vc_n0 vsmall 0 -0.5
vnx nx 0 pwl(0 0 {10*tstep} 0 {10*tstep+50p} {vdd_logic})
vnxb nx_b 0 pwl(0 {vdd_logic} {10*tstep} {vdd_logic} {10*tstep+50p} 0)

xdut x_p x_n y_p y_n nx nx_b 0 vlog vc_p vc_n out_p out_n ib vcc 0 mixer

* load the output with an xor input (b from slot Y)
xload out_p out_n y_p y_n lp ln ibl vccl 0 xor

.option method=trap
.control
set noaskquit
tran 8p 55n
echo "progress: transient done"

let dx = v(x_p) - v(x_n)
let dout = v(out_p) - v(out_n)
let tin = 1/1.2e9
let amp_min = 1
let phase = vector(11)
let k = 0

* measure the output phase against slot X, late in each step
while k < 11
  let t0 = (k + 1)*5n - 3*tin
  let t1 = (k + 1)*5n - 0.1n
  meas tran tx when dx=0 rise=1 td=$&t0
  meas tran tout when dout=0 rise=1 td=$&tx
  meas tran omax max dout from=$&t0 to=$&t1
  meas tran omin min dout from=$&t0 to=$&t1
  let ph = 360*(tout - tx)/tin
  while ph >= 360
    let ph = ph - 360
  end
  let phase[k] = ph
  let amp = (omax - omin)/2
  if amp < amp_min
    let amp_min = amp
  end
  let k = k + 1
end

* print the sweep
let phase_m300 = phase[0]
echo "phase_m300 = $&phase_m300"
let phase_m200 = phase[1]
echo "phase_m200 = $&phase_m200"
let phase_m100 = phase[2]
echo "phase_m100 = $&phase_m100"
let phase_p0 = phase[3]
echo "phase_p0 = $&phase_p0"
let phase_p100 = phase[4]
echo "phase_p100 = $&phase_p100"
let phase_p200 = phase[5]
echo "phase_p200 = $&phase_p200"
let phase_p300 = phase[6]
echo "phase_p300 = $&phase_p300"
let span = phase[8] - phase[7]
echo "span_deg = $&span"

* compare the two signs of slot X at 0.5 % weight
let toggle = 1e12*tin*(phase[10] - phase[9])/360
echo "toggle_ps = $&toggle"

* measure the supply current
meas tran ivcc avg i(vcc) from=5n to=55n
let icc = -1000*ivcc
let amp_mv = 1000*amp_min
echo "amp_min_mv = $&amp_mv"
echo "icc_ma = $&icc"
.endc
.end
