* bias: start-up from a supply ramp and output currents

.option method=trap

* supply ramp
vcc vcc 0 pwl(0 0 1u {vdd})

xdut vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 vcc 0 bias

* tail references of the blocks
.subckt tailref a gl
xm a a gl 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
.ends tailref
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
vgl gl 0 0

* outputs held at both ends of the compliance range
vlo ib12 0 0.6
vhi ib13 0 1.6

.control
echo "bias: supply ramp, 5 us transient"
tran 2n 5u

* average the settled values
meas tran vbg_end avg v(vbg) from=4.5u to=5u
meas tran ib_diode avg i(vsense) from=4.5u to=5u
meas tran ib_low avg i(vlo) from=4.5u to=5u
meas tran ib_high avg i(vhi) from=4.5u to=5u
meas tran i_loads avg i(vgl) from=4.5u to=5u
meas tran i_supply avg i(vcc) from=4.5u to=5u

* find the last exit from the 1 % band
let vbg_error = abs(v(vbg) - vbg_end)
let band = 0.01 * vbg_end
meas tran t_settle when vbg_error=$&band cross=last

let start_ns = t_settle * 1e9
let ib_ua = ib_diode * 1e6
let ib_lo_ua = ib_low * 1e6
let ib_hi_ua = ib_high * 1e6
let icc_ma = (-i_supply - i_loads - ib_low - ib_high) * 1e3
echo "vbg_v = $&vbg_end"
echo "start_ns = $&start_ns"
echo "ib_ua = $&ib_ua"
echo "ib_lo_ua = $&ib_lo_ua"
echo "ib_hi_ua = $&ib_hi_ua"
echo "icc_ma = $&icc_ma"
.endc
.end
