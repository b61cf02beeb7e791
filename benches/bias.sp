* bias: start-up from a slow and a fast supply ramp, output currents

.option method=trap

* supplies: the 1 us ramp and the 2 ns ramp
vcc vcc 0 pwl(0 0 1u {vdd})
vccf vccf 0 pwl(0 0 2n {vdd})

* tail references of the blocks
.subckt tailref a gl
xm a a gl 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
.ends tailref

* outputs: twelve tail references, one node at each end of the compliance range
.subckt loads ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 gl
vsense ib0 d0 0
x0 d0 gl tailref
x1 ib1 gl tailref
x2 ib2 gl tailref
x3 ib3 gl tailref
x4 ib4 gl tailref
x5 ib5 gl tailref
x6 ib6 gl tailref
x7 ib7 gl tailref
x8 ib8 gl tailref
x9 ib9 gl tailref
x10 ib10 gl tailref
x11 ib11 gl tailref
vlo ib12 0 0.6
vhi ib13 0 1.6
.ends loads

* slow ramp
xdut vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 vcc 0 bias
xload ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 gl loads
vgl gl 0 0

* fast ramp
xfast fvbg fib0 fib1 fib2 fib3 fib4 fib5 fib6 fib7 fib8 fib9 fib10 fib11 fib12 fib13 vccf 0 bias
xfload fib0 fib1 fib2 fib3 fib4 fib5 fib6 fib7 fib8 fib9 fib10 fib11 fib12 fib13 fgl loads
vfgl fgl 0 0

.control
echo "bias: 2 ns ramp, 150 ns transient"
tran 20p 150n

* last exit of the fast output from its 1 % band
meas tran vbg_fast_end avg v(fvbg) from=120n to=150n
let fast_error = abs(v(fvbg) - vbg_fast_end)
let fast_band = 0.01 * vbg_fast_end
meas tran t_fast_settle when fast_error=$&fast_band cross=last
meas tran peak_fast_diode max i(v.xfload.vsense)
meas tran peak_fast_low max i(v.xfload.vlo)
meas tran t_fast_rule when v(vccf)=2.3 cross=1
let fvce1 = v(xfast.k1) - v(xfast.e)
let fvce2 = v(xfast.k2) - v(xfast.e2)
meas tran fvce1_max max fvce1 from=$&t_fast_rule to=150n
meas tran fvce2_max max fvce2 from=$&t_fast_rule to=150n
let start_fast_ns = (t_fast_settle - 2e-9) * 1e9
let vce_fast_start_v = (fvce1_max + fvce2_max + abs(fvce1_max - fvce2_max)) / 2
* ngspice has no two-argument max, so the larger of a and b is (a + b + |a - b|) / 2
let peak_fast = (peak_fast_diode + peak_fast_low + abs(peak_fast_diode - peak_fast_low)) / 2
echo "start_fast_ns = $&start_fast_ns"
echo "vce_fast_start_v = $&vce_fast_start_v"

echo "bias: 1 us ramp, 1.6 us transient"
tran 1n 1.6u

* average the settled values
meas tran vbg_end avg v(vbg) from=1.4u to=1.6u
meas tran ib_diode avg i(v.xload.vsense) from=1.4u to=1.6u
meas tran ib_low avg i(v.xload.vlo) from=1.4u to=1.6u
meas tran ib_high avg i(v.xload.vhi) from=1.4u to=1.6u
meas tran i_loads avg i(vgl) from=1.4u to=1.6u
meas tran i_supply avg i(vcc) from=1.4u to=1.6u

* find the last exit from the 1 % band
let vbg_error = abs(v(vbg) - vbg_end)
let band = 0.01 * vbg_end
meas tran t_settle when vbg_error=$&band cross=last

* largest output current into a diode and into 0.6 V
meas tran peak_diode max i(v.xload.vsense)
meas tran peak_low max i(v.xload.vlo)

* check the core once vcc is above 2.3 V
meas tran t_rule when v(vcc)=2.3 cross=1
let vce1 = v(xdut.k1) - v(xdut.e)
let vce2 = v(xdut.k2) - v(xdut.e2)
let vbc1 = v(xdut.bt) - v(xdut.k1)
let vbc2 = v(xdut.bt) - v(xdut.k2)
meas tran vce1_max max vce1 from=$&t_rule to=1.6u
meas tran vce2_max max vce2 from=$&t_rule to=1.6u
meas tran vbc1_max max vbc1 from=$&t_rule to=1.6u
meas tran vbc2_max max vbc2 from=$&t_rule to=1.6u

let start_ns = t_settle * 1e9
let ib_ua = ib_diode * 1e6
let ib_lo_ua = ib_low * 1e6
let ib_hi_ua = ib_high * 1e6
let icc_ma = (-i_supply - i_loads - ib_low - ib_high) * 1e3
let peak_slow = (peak_diode + peak_low + abs(peak_diode - peak_low)) / 2
let peak_fast_run = tran1.peak_fast
let ib_peak_ua = (peak_slow + peak_fast_run + abs(peak_slow - peak_fast_run)) / 2 * 1e6
let vce_max_v = (vce1_max + vce2_max + abs(vce1_max - vce2_max)) / 2
let vbc_max_v = (vbc1_max + vbc2_max + abs(vbc1_max - vbc2_max)) / 2
echo "vbg_v = $&vbg_end"
echo "start_ns = $&start_ns"
echo "ib_ua = $&ib_ua"
echo "ib_lo_ua = $&ib_lo_ua"
echo "ib_hi_ua = $&ib_hi_ua"
echo "ib_peak_ua = $&ib_peak_ua"
echo "icc_ma = $&icc_ma"
echo "vce_max_v = $&vce_max_v"
echo "vbc_max_v = $&vbc_max_v"
.endc
.end
