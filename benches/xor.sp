* xor bench: 1.2 GHz inputs in quadrature, full-rate output

.param fin=1.2g tin={1/fin} tedge=40p

* feed the supply
vcc vcc 0 {vdd}

* draw the bias reference from the supply
iib vcc ib 20u

* drive a and b (lagging by 90 degrees) at CML levels through 50 ohm
vap ap_s 0 pulse({vdd-0.3} {vdd} {tin/2} {tedge} {tedge} {tin/2-tedge} {tin})
van an_s 0 pulse({vdd} {vdd-0.3} {tin/2} {tedge} {tedge} {tin/2-tedge} {tin})
vbp bp_s 0 pulse({vdd-0.3} {vdd} {tin*3/4} {tedge} {tedge} {tin/2-tedge} {tin})
vbn bn_s 0 pulse({vdd} {vdd-0.3} {tin*3/4} {tedge} {tedge} {tin/2-tedge} {tin})
rap ap_s a_p 50
ran an_s a_n 50
rbp bp_s b_p 50
rbn bn_s b_n 50

xdut a_p a_n b_p b_n out_p out_n ib vcc 0 xor

* load the output with outbuf on its own supply, dcc centred, its output on the ckout estimate
vload vccl 0 {vdd}
iibl vccl ibl 20u
vdcc dcc 0 1.45
rdccp dcc dcc_p 20k
rdccn dcc dcc_n 20k
xbuf out_p out_n dcc_p dcc_n bo_p bo_n ibl vccl 0 outbuf
xbp bo_p 0 cparasitic C=285f
xbn bo_n 0 cparasitic C=285f
xwp out_p 0 cparasitic C=10f
xwn out_n 0 cparasitic C=10f

.option method=trap
.control
set noaskquit
tran 8p 12n
echo "progress: transient done"

let da = v(a_p) - v(a_n)
let db = v(b_p) - v(b_n)
let dout = v(out_p) - v(out_n)
let tin = 1/1.2e9

* measure the 20 to 80 % edges
meas tran omax max dout from=6n to=11n
meas tran omin min dout from=6n to=11n
let v20 = omin + 0.2*(omax - omin)
let v80 = omin + 0.8*(omax - omin)
meas tran trise trig dout val=$&v20 rise=1 td=6n targ dout val=$&v80 rise=1 td=6n
meas tran tfall trig dout val=$&v80 fall=1 td=6n targ dout val=$&v20 fall=1 td=6n

* measure each input's delay to the output edge it causes
meas tran ta when da=0 rise=1 td=7n
meas tran tor when dout=0 rise=1 td=$&ta
meas tran tb when db=0 rise=1 td=$&ta
meas tran tof when dout=0 fall=1 td=$&tb

* measure the duty over four output periods
meas tran thigh1 when dout=0 rise=1 td=7n
meas tran thigh5 when dout=0 rise=5 td=7n
meas tran tlow when dout=0 fall=1 td=$&thigh1
meas tran tlow4 when dout=0 fall=4 td=$&thigh1
let duty = 100*((tlow4 - thigh1) - 3*(thigh5 - thigh1)/4)/((thigh5 - thigh1)/4)

meas tran ivcc avg i(vcc) from=6n to=11n
let rise = 1e12*trise
let fall = 1e12*tfall
let dela = 1e12*(tor - ta)
let delb = 1e12*(tof - tb)
let icc = -1000*ivcc
echo "duty_pct = $&duty"
echo "rise_ps = $&rise"
echo "fall_ps = $&fall"
echo "delay_a_ps = $&dela"
echo "delay_b_ps = $&delb"
echo "icc_ma = $&icc"
.endc
.end
