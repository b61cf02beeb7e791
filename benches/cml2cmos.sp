* cml2cmos converter testbench

.option method=trap

* supplies and bias
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_logic}
vbias bias_supply 0 {vdd}
xbias vbg ib ibn1 ibn2 ibn3 ibn4 ibn5 ibn6 ibn7 ibn8 ibn9 ibn10 ibn11 ibn12 ibn13 bias_supply 0 bias

* 1.2 GHz CML clock, stopped low from 100 ns to 500 ns
vclock clock 0 pulse(-1 1 0 40p 40p 376.67p 833.33p)
vgate gate 0 pwl(0 1 99.9n 1 100n -1 499.9n -1 500n 1)
bin_p drive_p 0 v = {vdd} - 0.15 + 0.15 * min(v(clock), v(gate))
bin_n drive_n 0 v = {vdd} - 0.15 - 0.15 * min(v(clock), v(gate))
rin_p drive_p sense_p 50
rin_n drive_n sense_n 50
vin_p_sense sense_p in_p 0
vin_n_sense sense_n in_n 0

xdut in_p in_n out clk_ok ib vcc vdd 0 cml2cmos

* divider that out feeds, on its own supply
vdd_div vdd_div 0 {vdd_logic}
xdiv out out16 vdd_div 0 tspc16

* logic input on clk_ok, estimated as wire load
xload_ok clk_ok 0 cparasitic c=10f

bvin vin 0 v = v(in_p) - v(in_n)
bhalf half 0 v = v(vdd) / 2

.tran 8.3p 600n 0 40p

.control
set noaskquit
run
echo "cml2cmos: run done, measuring"

* preset every figure, so a measure that finds nothing reads -1
let t_in = -1
let t_out = -1
let t_up = -1
let t_down = -1
let t_next = -1
let t_fall = -1
let t_rise = -1

* duty and delay over the cycles before the stop
meas tran t_in when v(vin)=0 rise=100
meas tran t_out when v(out)=v(half) rise=1 from=t_in
meas tran t_up when v(out)=v(half) rise=60
meas tran t_down when v(out)=v(half) fall=1 from=t_up
meas tran t_next when v(out)=v(half) rise=110
if (t_out > 0 & t_down > 0 & t_next > 0)
  let delay_ps = 1e12 * (t_out - t_in)
  let duty_pct = 100 * (t_down - t_up) / ((t_next - t_up) / 50)
  print delay_ps duty_pct
else
  echo "cml2cmos: out does not follow the clock"
end

* activity detector on the stop and on the return
meas tran t_fall when v(clk_ok)=v(half) fall=1 from=100n
meas tran t_rise when v(clk_ok)=v(half) rise=1 from=500n
if (t_fall > 0)
  let okfall_ns = 1e9 * t_fall - 100
  print okfall_ns
else
  echo "cml2cmos: clk_ok did not fall"
end
if (t_rise > 0)
  let okrise_ns = 1e9 * t_rise - 500
  print okrise_ns
else
  echo "cml2cmos: clk_ok did not rise"
end

* supply currents while the clock runs; the shift current reaches the cell through its inputs
meas tran icc avg i(vcc) from=40n to=90n
meas tran iin_p avg i(vin_p_sense) from=40n to=90n
meas tran iin_n avg i(vin_n_sense) from=40n to=90n
meas tran idd avg i(vdd) from=40n to=90n
let icc_ma = 1000 * (iin_p + iin_n - icc)
let idd_ma = -1000 * idd
print icc_ma idd_ma
.endc

.end
