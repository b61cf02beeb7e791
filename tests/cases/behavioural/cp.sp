Charge pump sense
.param vdd=2.5 vdd_logic=1.2
.include ../../../beh/cp.sp
.option method=trap noinit

* Power the cell and feed its bias
Vvcc vcc 0 {vdd}
Iib 0 ib 20u

* Drive the detector output up, except from 50 to 60 ns
Vup_p ups_p 0 PWL(0 {vdd} 50n {vdd} 50.04n {vdd-0.3} 60n {vdd-0.3} 60.04n {vdd})
Vup_n ups_n 0 PWL(0 {vdd-0.3} 50n {vdd-0.3} 50.04n {vdd} 60n {vdd} 60.04n {vdd-0.3})
Rup_p ups_p up_p 50
Rup_n ups_n up_n 50

* Step the logic inputs in 10 ns phases
Vpol pol 0 PWL(0 0 10n 0 10.04n {vdd_logic} 20n {vdd_logic} 20.04n 0 40n 0 40.04n {vdd_logic} 50n {vdd_logic} 50.04n 0)
Vhold hold 0 PWL(0 0 20n 0 20.04n {vdd_logic} 30n {vdd_logic} 30.04n 0)
Vturbo turbo 0 PWL(0 0 30n 0 30.04n {vdd_logic} 50n {vdd_logic} 50.04n 0 60n 0 60.04n {vdd_logic})
Bpol_b pol_b 0 V={vdd_logic}-v(pol)
Bhold_b hold_b 0 V={vdd_logic}-v(hold)
Bturbo_b turbo_b 0 V={vdd_logic}-v(turbo)

* Start from the middle of the range
.ic v(vc_p)=1.45 v(vc_n)=1.45

xdut up_p up_n pol pol_b turbo turbo_b hold hold_b vc_p vc_n ib vcc 0 cp

.control
tran 10p 210n 0 8.33p
let vd = v(vc_p) - v(vc_n)
let cm = (v(vc_p) + v(vc_n))/2

* Measure the slope in mV a 416.7 ps cycle over each phase
let index = 0
foreach start 0 10n 20n 30n 40n 50n
  let index = index + 1
  let from = $start + 2n
  let to = $start + 9n
  meas tran v_from find vd at=$&from
  meas tran v_to find vd at=$&to
  let slope = (v_to - v_from)*1e3*0.4167/7
  echo "slope_$&index = $&slope"
end

* Read the common mode in each gear and the clamp
meas tran cm_track find cm at=5n
meas tran cm_turbo find cm at=35n
meas tran vd_end find vd at=210n
echo "cm_track = $&cm_track"
echo "cm_turbo = $&cm_turbo"
echo "vd_end = $&vd_end"

meas tran supply avg i(vvcc) from=1n to=200n
let supply_ma = -supply*1e3
echo "supply_ma = $&supply_ma"
echo "bus_cycles = 504"
rusage trantime
.endc
.end
