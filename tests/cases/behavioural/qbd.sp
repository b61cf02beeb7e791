Boundary detector thresholds and lag
.param vdd=2.5 vdd_logic=1.2
.include ../../../beh/qbd.sp
.option method=trap noinit

* Power the cells and feed their bias
Vvcc vcc 0 {vdd}
Vvcc_corners vcc_corners 0 {vdd}
Vvdd vdd 0 {vdd_logic}
Iib 0 ib 20u
Iib_ss 0 ib_ss 20u
Iib_ff 0 ib_ff 20u

* Creep through the assert and release points on each side at 0.02 mV/ns,
* then ramp to +200 mV, back, to -200 mV and back at 10 mV/ns
Bvc_p vc_p 0 V=1.45+v(difference)/2
Bvc_n vc_n 0 V=1.45-v(difference)/2
Vdifference difference 0 PWL(0 0 15n 0.15 515n 0.16 520n 0.2 560n 0.2 566n 0.143 1066n 0.133 1080n 0
+ 1095n -0.15 1595n -0.16 1600n -0.2 1640n -0.2 1646n -0.143 2146n -0.133 2160n 0
+ 2200n 0 2220n 0.2 2260n 0.2 2280n 0 2320n 0 2340n -0.2 2380n -0.2 2400n 0 2430n 0)

* Place the view with its tt defaults and with the ss_hot and ff_cold figures
xdut vc_p vc_n hi lo ib vcc vdd 0 qbd
xss vc_p vc_n hi_ss lo_ss ib_ss vcc_corners vdd 0 qbd assert_pct=0.242 release_pct=0.466 assert_lag=7.3n
+ release_lag=5.7n
xff vc_p vc_n hi_ff lo_ff ib_ff vcc_corners vdd 0 qbd assert_pct=0.244 release_pct=0.499 assert_lag=6.3n
+ release_lag=3.9n

.control
tran 10p 2430n 0 0.05n
let vd = v(vc_p) - v(vc_n)

* Read the control voltage at each edge of the creep, in mV, and time each
* edge of the fast ramp from vc crossing that level
foreach flag hi hi_ss hi_ff
  meas tran on find vd when v($flag)=0.6 rise=1
  meas tran off find vd when v($flag)=0.6 fall=1
  meas tran cross_on when vd=$&on rise=1 td=2200n
  meas tran flag_on when v($flag)=0.6 rise=1 td=2200n
  meas tran cross_off when vd=$&off fall=1 td=2200n
  meas tran flag_off when v($flag)=0.6 fall=1 td=2200n
  let on_mv = on*1e3
  let off_mv = off*1e3
  let assert_ns = (flag_on-cross_on)*1e9
  let release_ns = (flag_off-cross_off)*1e9
  echo {$flag}_on_mv = $&on_mv
  echo {$flag}_off_mv = $&off_mv
  echo {$flag}_assert_lag_ns = $&assert_ns
  echo {$flag}_release_lag_ns = $&release_ns
end
foreach flag lo lo_ss lo_ff
  meas tran on find vd when v($flag)=0.6 rise=1
  meas tran off find vd when v($flag)=0.6 fall=1
  meas tran cross_on when vd=$&on fall=1 td=2200n
  meas tran flag_on when v($flag)=0.6 rise=1 td=2200n
  meas tran cross_off when vd=$&off rise=1 td=2200n
  meas tran flag_off when v($flag)=0.6 fall=1 td=2200n
  let on_mv = on*1e3
  let off_mv = off*1e3
  let assert_ns = (flag_on-cross_on)*1e9
  let release_ns = (flag_off-cross_off)*1e9
  echo {$flag}_on_mv = $&on_mv
  echo {$flag}_off_mv = $&off_mv
  echo {$flag}_assert_lag_ns = $&assert_ns
  echo {$flag}_release_lag_ns = $&release_ns
end

meas tran supply avg i(vvcc) from=1n to=2430n
let supply_ma = -supply*1e3
echo "supply_ma = $&supply_ma"
echo "bus_cycles = 5832"
rusage trantime
.endc
.end
