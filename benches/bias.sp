* bias: start-up from supply ramps and from forced states, output currents

.option method=trap

* supplies: 2 ns, 1 us, 10 us, 100 us and 1 ms ramps, and a steady one
vccf vccf 0 pwl(0 0 2n {vdd})
vcc vcc 0 pwl(0 0 1u {vdd})
vcc10 vcc10 0 pwl(0 0 10u {vdd})
vcc100 vcc100 0 pwl(0 0 100u {vdd})
vcc1m vcc1m 0 pwl(0 0 1m {vdd})
vccs vccs 0 {vdd}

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

* 1 us ramp
xdut vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 vcc 0 bias
xload ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 gl loads
vgl gl 0 0

* 2 ns ramp
xfast fvbg fib0 fib1 fib2 fib3 fib4 fib5 fib6 fib7 fib8 fib9 fib10 fib11 fib12 fib13 vccf 0 bias
xfload fib0 fib1 fib2 fib3 fib4 fib5 fib6 fib7 fib8 fib9 fib10 fib11 fib12 fib13 fgl loads
vfgl fgl 0 0

* 10 us ramp
xr10 r10vbg r100 r101 r102 r103 r104 r105 r106 r107 r108 r109 r1010 r1011 r1012 r1013 vcc10 0 bias
xlr10 r100 r101 r102 r103 r104 r105 r106 r107 r108 r109 r1010 r1011 r1012 r1013 r10gl loads
vr10gl r10gl 0 0

* 100 us ramp
xr100 r100vbg r1000 r1001 r1002 r1003 r1004 r1005 r1006 r1007 r1008 r1009 r10010 r10011 r10012 r10013 vcc100 0 bias
xlr100 r1000 r1001 r1002 r1003 r1004 r1005 r1006 r1007 r1008 r1009 r10010 r10011 r10012 r10013 r100gl loads
vr100gl r100gl 0 0

* 1 ms ramp
xr1m r1mvbg r1m0 r1m1 r1m2 r1m3 r1m4 r1m5 r1m6 r1m7 r1m8 r1m9 r1m10 r1m11 r1m12 r1m13 vcc1m 0 bias
xlr1m r1m0 r1m1 r1m2 r1m3 r1m4 r1m5 r1m6 r1m7 r1m8 r1m9 r1m10 r1m11 r1m12 r1m13 r1mgl loads
vr1mgl r1mgl 0 0

* steady supply, operating point guessed at the old low state and at the designed state.
* The low state is where the earlier preset start-up held the core (13 uA, vbg 0.78 V at tt).
xnl nlvbg nl0 nl1 nl2 nl3 nl4 nl5 nl6 nl7 nl8 nl9 nl10 nl11 nl12 nl13 vccs 0 bias
xlnl nl0 nl1 nl2 nl3 nl4 nl5 nl6 nl7 nl8 nl9 nl10 nl11 nl12 nl13 nlgl loads
vnlgl nlgl 0 0
xnr nrvbg nr0 nr1 nr2 nr3 nr4 nr5 nr6 nr7 nr8 nr9 nr10 nr11 nr12 nr13 vccs 0 bias
xlnr nr0 nr1 nr2 nr3 nr4 nr5 nr6 nr7 nr8 nr9 nr10 nr11 nr12 nr13 nrgl loads
vnrgl nrgl 0 0
.nodeset v(xnl.pg)=1.53 v(xnl.bg)=0.78 v(xnl.bt)=0.674 v(xnl.c1)=1.85 v(xnl.k1)=1.84 v(xnl.k2)=1.52 v(xnl.e)=0.026 v(xnl.e2)=0.034 v(xnl.sd)=0
.nodeset v(xnr.pg)={vdd-1.05} v(xnr.bg)=1.2 v(xnr.bt)=1.04 v(xnr.c1)={vdd-1.05} v(xnr.k1)={vdd-1.17} v(xnr.k2)={vdd-1.17} v(xnr.e)=0.375 v(xnr.e2)=0.43

* steady supply, transient started from the same two states
xil ilvbg il0 il1 il2 il3 il4 il5 il6 il7 il8 il9 il10 il11 il12 il13 vccs 0 bias
xlil il0 il1 il2 il3 il4 il5 il6 il7 il8 il9 il10 il11 il12 il13 ilgl loads
vilgl ilgl 0 0
xir irvbg ir0 ir1 ir2 ir3 ir4 ir5 ir6 ir7 ir8 ir9 ir10 ir11 ir12 ir13 vccs 0 bias
xlir ir0 ir1 ir2 ir3 ir4 ir5 ir6 ir7 ir8 ir9 ir10 ir11 ir12 ir13 irgl loads
virgl irgl 0 0
* steady supply, transient from the saturated state that the plain operating point found
* at ff, 100 C, 2.375 V and bcs passives before the cell had its latch guard
xlat latvbg lat0 lat1 lat2 lat3 lat4 lat5 lat6 lat7 lat8 lat9 lat10 lat11 lat12 lat13 vccs 0 bias
xllat lat0 lat1 lat2 lat3 lat4 lat5 lat6 lat7 lat8 lat9 lat10 lat11 lat12 lat13 latgl loads
vlatgl latgl 0 0
.ic v(xlat.pg)=1.24 v(xlat.bg)=1.83 v(xlat.bt)=1.56 v(xlat.c1)=1.09 v(xlat.k1)=0.78 v(xlat.k2)=0.93 v(xlat.e)=0.765 v(xlat.e2)=0.906 v(xlat.sd)=0.13
.ic v(xil.pg)=1.53 v(xil.bg)=0.78 v(xil.bt)=0.674 v(xil.c1)=1.85 v(xil.k1)=1.84 v(xil.k2)=1.52 v(xil.e)=0.026 v(xil.e2)=0.034 v(xil.sd)=0
.ic v(xir.pg)={vdd-1.05} v(xir.bg)=1.2 v(xir.bt)=1.04 v(xir.c1)={vdd-1.05} v(xir.k1)={vdd-1.17} v(xir.k2)={vdd-1.17} v(xir.e)=0.375 v(xir.e2)=0.43

.control
echo "bias: operating point from the low and the designed state"
op
let vbg_op_low_v = v(nlvbg)
let ib_op_low_ua = i(v.xlnl.vsense) * 1e6
let vbg_op_right_v = v(nrvbg)
let ib_op_right_ua = i(v.xlnr.vsense) * 1e6
echo "vbg_op_low_v = $&vbg_op_low_v"
echo "ib_op_low_ua = $&ib_op_low_ua"
echo "vbg_op_right_v = $&vbg_op_right_v"
echo "ib_op_right_ua = $&ib_op_right_ua"

echo "bias: 2 ns ramp, 200 ns transient"
tran 0.1n 200n

* last exit of the fast output from its 1 % band
meas tran vbg_fast_end avg v(fvbg) from=170n to=200n
meas tran ib_fast_end avg i(v.xfload.vsense) from=170n to=200n
let fast_error = abs(v(fvbg) - vbg_fast_end)
let fast_band = 0.01 * vbg_fast_end
meas tran t_fast_settle when fast_error=$&fast_band cross=last
meas tran peak_fast_diode max i(v.xfload.vsense)
meas tran peak_fast_low max i(v.xfload.vlo)
meas tran t_fast_rule when v(vccf)=2.3 cross=1
let fvce1 = v(xfast.k1) - v(xfast.e)
let fvce2 = v(xfast.k2) - v(xfast.e2)
meas tran fvce1_max max fvce1 from=$&t_fast_rule to=200n
meas tran fvce2_max max fvce2 from=$&t_fast_rule to=200n
let fvceg = v(xfast.gc)
meas tran fvceg_max max fvceg from=$&t_fast_rule to=200n
let start_fast_ns = (t_fast_settle - 2e-9) * 1e9
let fvce_core = (fvce1_max + fvce2_max + abs(fvce1_max - fvce2_max)) / 2
let vce_fast_start_v = (fvce_core + fvceg_max + abs(fvce_core - fvceg_max)) / 2
* ngspice has no two-argument max, so the larger of a and b is (a + b + |a - b|) / 2
let peak_fast = (peak_fast_diode + peak_fast_low + abs(peak_fast_diode - peak_fast_low)) / 2
let ib_2ns_ua = ib_fast_end * 1e6
echo "vbg_2ns_v = $&vbg_fast_end"
echo "ib_2ns_ua = $&ib_2ns_ua"
echo "start_fast_ns = $&start_fast_ns"
echo "vce_fast_start_v = $&vce_fast_start_v"

echo "bias: 1 us ramp and forced states, latched state included, 1.6 us transient"
tran 5n 1.6u

* average the settled values
meas tran vbg_end avg v(vbg) from=1.4u to=1.6u
meas tran ib_diode avg i(v.xload.vsense) from=1.4u to=1.6u
meas tran ib_low avg i(v.xload.vlo) from=1.4u to=1.6u
meas tran ib_high avg i(v.xload.vhi) from=1.4u to=1.6u
meas tran i_loads avg i(vgl) from=1.4u to=1.6u
meas tran i_supply avg i(vcc) from=1.4u to=1.6u
meas tran vbg_ic_low avg v(ilvbg) from=1.4u to=1.6u
meas tran ib_ic_low avg i(v.xlil.vsense) from=1.4u to=1.6u
meas tran vbg_ic_right avg v(irvbg) from=1.4u to=1.6u
meas tran ib_ic_right avg i(v.xlir.vsense) from=1.4u to=1.6u
meas tran vbg_latched avg v(latvbg) from=1.4u to=1.6u
meas tran ib_latched avg i(v.xllat.vsense) from=1.4u to=1.6u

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
let vceg = v(xdut.gc)
meas tran vceg_max max vceg from=$&t_rule to=1.6u

* largest Vce of the core and the guard on the way out of the saturated state
let lvce1 = v(xlat.k1) - v(xlat.e)
let lvce2 = v(xlat.k2) - v(xlat.e2)
let lvceg = v(xlat.gc)
meas tran lvce1_max max lvce1
meas tran lvce2_max max lvce2
meas tran lvceg_max max lvceg

* last exit of the latched vbg from its 1 % band
let latched_error = abs(v(latvbg) - vbg_latched)
let latched_band = 0.01 * vbg_latched
meas tran t_latched when latched_error=$&latched_band cross=last

let start_ns = t_settle * 1e9
let ib_ua = ib_diode * 1e6
let ib_lo_ua = ib_low * 1e6
let ib_hi_ua = ib_high * 1e6
let icc_ma = (-i_supply - i_loads - ib_low - ib_high) * 1e3
let peak_slow = (peak_diode + peak_low + abs(peak_diode - peak_low)) / 2
let peak_fast_run = tran1.peak_fast
let ib_peak_ua = (peak_slow + peak_fast_run + abs(peak_slow - peak_fast_run)) / 2 * 1e6
let vce_core = (vce1_max + vce2_max + abs(vce1_max - vce2_max)) / 2
let vce_max_v = (vce_core + vceg_max + abs(vce_core - vceg_max)) / 2
let vbc_max_v = (vbc1_max + vbc2_max + abs(vbc1_max - vbc2_max)) / 2
let ib_ic_low_ua = ib_ic_low * 1e6
let vbg_ic_low_v = vbg_ic_low
let ib_ic_right_ua = ib_ic_right * 1e6
let vbg_ic_right_v = vbg_ic_right
echo "vbg_v = $&vbg_end"
echo "start_ns = $&start_ns"
echo "ib_ua = $&ib_ua"
echo "ib_lo_ua = $&ib_lo_ua"
echo "ib_hi_ua = $&ib_hi_ua"
echo "ib_peak_ua = $&ib_peak_ua"
echo "icc_ma = $&icc_ma"
echo "vce_max_v = $&vce_max_v"
echo "vbc_max_v = $&vbc_max_v"
echo "vbg_ic_low_v = $&vbg_ic_low_v"
echo "ib_ic_low_ua = $&ib_ic_low_ua"
echo "vbg_ic_right_v = $&vbg_ic_right_v"
echo "ib_ic_right_ua = $&ib_ic_right_ua"
let vbg_latched_v = vbg_latched
let ib_latched_ua = ib_latched * 1e6
let latched_ns = t_latched * 1e9
let lvce_core = (lvce1_max + lvce2_max + abs(lvce1_max - lvce2_max)) / 2
let vce_latched_v = (lvce_core + lvceg_max + abs(lvce_core - lvceg_max)) / 2
echo "vbg_latched_v = $&vbg_latched_v"
echo "ib_latched_ua = $&ib_latched_ua"
echo "latched_ns = $&latched_ns"
echo "vce_latched_v = $&vce_latched_v"

echo "bias: 10 us ramp, 20 us transient"
* Integrate the slow ramps with gear. The core snaps on within one print step, and with trap
* the 10 us ramp at ss_bcs and the 10 us instance at ff_hot_low stopped there with a time step too small.
option method=gear
tran 20n 20u
meas tran vbg_10us avg v(r10vbg) from=18u to=20u
meas tran ib_10us avg i(v.xlr10.vsense) from=18u to=20u
let ib_10us_ua = ib_10us * 1e6
let vbg_10us_v = vbg_10us
echo "vbg_10us_v = $&vbg_10us_v"
echo "ib_10us_ua = $&ib_10us_ua"

echo "bias: 100 us ramp, 150 us transient"
tran 0.2u 150u
meas tran vbg_100us avg v(r100vbg) from=130u to=150u
meas tran ib_100us avg i(v.xlr100.vsense) from=130u to=150u
let ib_100us_ua = ib_100us * 1e6
let vbg_100us_v = vbg_100us
echo "vbg_100us_v = $&vbg_100us_v"
echo "ib_100us_ua = $&ib_100us_ua"

echo "bias: 1 ms ramp, 1.2 ms transient"
tran 2u 1.2m
meas tran vbg_1ms avg v(r1mvbg) from=1.1m to=1.2m
meas tran ib_1ms avg i(v.xlr1m.vsense) from=1.1m to=1.2m
let ib_1ms_ua = ib_1ms * 1e6
let vbg_1ms_v = vbg_1ms
echo "vbg_1ms_v = $&vbg_1ms_v"
echo "ib_1ms_ua = $&ib_1ms_ua"

.endc
.end
