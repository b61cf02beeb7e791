Mixer phase against the control voltage
.param vdd=2.5 vdd_logic=1.2
.include ../../../beh/mixer.sp
.option method=trap noinit

* Power the cell and feed its bias
Vvcc vcc 0 {vdd}
Vvdd vdd 0 {vdd_logic}
Iib 0 ib 20u

* Drive I and Q at 1.2 GHz, Q lagging by a quarter period
Vx_p xs_p 0 PULSE({vdd-0.3} {vdd} 0 40p 40p 376.7p 833.3p)
Vx_n xs_n 0 PULSE({vdd} {vdd-0.3} 0 40p 40p 376.7p 833.3p)
Vy_p ys_p 0 PULSE({vdd-0.3} {vdd} 208.3p 40p 40p 376.7p 833.3p)
Vy_n ys_n 0 PULSE({vdd} {vdd-0.3} 208.3p 40p 40p 376.7p 833.3p)
Rx_p xs_p x_p 50
Rx_n xs_n x_n 50
Ry_p ys_p y_p 50
Ry_n ys_n y_n 50

* Set the slot signs and the control voltage
Vnx nx 0 0
Vnx_b nx_b 0 {vdd_logic}
Vny ny 0 0
Vny_b ny_b 0 {vdd_logic}
Vvc_p vc_p 0 1.45
Vvc_n vc_n 0 1.45

xdut x_p x_n y_p y_n nx nx_b ny ny_b vc_p vc_n out_p out_n ib vcc 0 mixer

.control
let trantime = 0
let cycles = 0

* Sweep the control voltage
let index = 0
foreach vd -0.25 -0.125 0 0.125 0.25
  let index = index + 1
  let vp = 1.45 + $vd/2
  let vn = 1.45 - $vd/2
  alter vvc_p dc = $&vp
  alter vvc_n dc = $&vn
  tran 1p 5n 0 8.33p
  let vout = v(out_p) - v(out_n)
  meas tran tout when vout=0 rise=1 td=3.3532n
  let delay = (tout - 3.3532n)*1e12
  echo "delay_ps_$&index = $&delay"
end

* Negate slot X at the X end
alter vvc_p dc = 1.325
alter vvc_n dc = 1.575
alter vnx dc = 1.2
alter vnx_b dc = 0
tran 1p 5n 0 8.33p
let vout = v(out_p) - v(out_n)
meas tran tout when vout=0 rise=1 td=3.3532n
let delay = (tout - 3.3532n)*1e12
echo "delay_ps_negated = $&delay"
meas tran supply avg i(vvcc) from=1n to=5n
let supply_ma = -supply*1e3
echo "supply_ma = $&supply_ma"
echo "bus_cycles = 72"
rusage time trantime tranpoints
.endc
.end
