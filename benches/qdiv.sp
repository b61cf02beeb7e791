* qdiv bench: 2.4 GHz clock, mixer slot loads

.param fck=2.4g tck={1/fck} tedge=40p
.param vcm=1.45

* feed the supplies
vcc vcc 0 {vdd}
vload vccl 0 {vdd}
vlogic vlog 0 {vdd_logic}

* draw the bias references from the supplies
iib vcc ib 20u
iibl vccl ibl 40u

* drive the clock at CML levels through 50 ohm
vckp ckp_s 0 pulse({vdd} {vdd-0.3} 0 {tedge} {tedge} {tck/2-tedge} {tck})
vckn ckn_s 0 pulse({vdd-0.3} {vdd} 0 {tedge} {tedge} {tck/2-tedge} {tck})
rckp ckp_s ck_p 50
rckn ckn_s ck_n 50

xdut ck_p ck_n i_p i_n q_p q_n ib vcc 0 qdiv

* load i and q with mixer A (x = i, y = q) and mixer B (x = q, y = i)
vnx nlo 0 0
vcp vcp 0 {vcm}
vcn vcn 0 {vcm}
xla i_p i_n q_p q_n nlo vlog nlo vlog vcp vcn ja jb ibl_a vccl 0 mixer
xlb q_p q_n i_p i_n nlo vlog nlo vlog vcp vcn ka kb ibl_b vccl 0 mixer
vsa ibl ibl_a 0
vsb ibl ibl_b 0
rsplit ibl 0 1meg

.option method=trap
.control
set noaskquit
tran 8p 12n 2n
echo "progress: transient done"

* form the differential outputs
let di = v(i_p) - v(i_n)
let dq = v(q_p) - v(q_n)

* measure the half-rate period
meas tran ti1 when di=0 rise=1 td=6n
meas tran ti2 when di=0 rise=2 td=6n
let thalf = ti2 - ti1

* measure the i to q delay at both crossings
meas tran tq1 when dq=0 rise=1 td=$&ti1
meas tran tif when di=0 fall=1 td=$&ti1
meas tran tqf when dq=0 fall=1 td=$&tif
let err_rise = 360*(tq1 - ti1)/thalf - 90
let err_fall = 360*(tqf - tif)/thalf - 90
let quad_err = (err_rise + err_fall)/2

* sample the settled swing late in the high half
let tsettle = ti1 + 3*thalf/8
meas tran vhigh find di at=$&tsettle
meas tran ivcc avg i(vcc) from=6n to=11n
let swing = 1000*vhigh
let icc = -1000*ivcc
let fhalf = 1e-9/thalf

echo "fhalf_ghz = $&fhalf"
echo "quad_err_rise_deg = $&err_rise"
echo "quad_err_fall_deg = $&err_fall"
echo "quad_err_deg = $&quad_err"
echo "swing_mv = $&swing"
echo "icc_ma = $&icc"
.endc
.end
