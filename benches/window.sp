* window: where the quadrants' curves meet against the qbd assert point, 2.4 GHz

.include $ROOT/spice/mixpair.sp

.param fck=2.4g tck={1/fck} swing=0.3 vcm=1.45
.param tclock=0.95u tcreep={tclock/19} tlevel={20*tck} creep=1

* supplies from a 2 ns ramp
vcc vcc 0 pwl(0 0 2n {vdd})
vdd vdd 0 pwl(0 0 2n {vdd_logic})

* bias cell, one output for each block, spares into diode loads
.subckt spare a
xm a a 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
.ends spare
xbias vbg ib_div ib_a ib_b ib_x ib_buf ib_qbd ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 vcc 0 bias
xs6 ib6 spare
xs7 ib7 spare
xs8 ib8 spare
xs9 ib9 spare
xs10 ib10 spare
xs11 ib11 spare
xs12 ib12 spare
xs13 ib13 spare

* bus clock at CML levels through 50 ohm, 40 ps edges, still until tclock
vckp ckp_s 0 pulse({vdd-swing} {vdd} {tclock} 40p 40p {tck/2-40p} {tck})
vckn ckn_s 0 pulse({vdd} {vdd-swing} {tclock} 40p 40p {tck/2-40p} {tck})
rckp ckp_s ck_p 50
rckn ckn_s ck_n 50

xdiv ck_p ck_n i_p i_n q_p q_n ib_div vcc 0 qdiv
xmp i_p i_n q_p q_n sel_i sel_i_b sel_q sel_q_b vc_p vc_n mx_p mx_n ib_a ib_b ib_x vcc 0 mixpair

* output buffer with dcc at rest through 20k, into the receivers and wire
vdcc dcc_s 0 1.45
rdccp dcc_s dcc_p 20k
rdccn dcc_s dcc_n 20k
xbuf mx_p mx_n dcc_p dcc_n ck_out_p ck_out_n ib_buf vcc 0 outbuf
xrxp ck_out_p 0 cparasitic c=135f
xrxn ck_out_n 0 cparasitic c=135f
xwp ck_out_p 0 cparasitic c=150f
xwn ck_out_n 0 cparasitic c=150f

xqbd vc_p vc_n hi lo ib_qbd vcc vdd 0 qbd
xlhi hi 0 cparasitic c=10f
xllo lo 0 cparasitic c=10f

* control voltage in units of VT around 1.45 V through 1 kohm per side
* With the clock still, vc creeps over the hi and then the lo assert point. Once
* the clock runs, it steps through eight levels beside each boundary, 5.5 to 13.2 VT,
* which passes the pump's control limit at every corner, and the select of the idle
* slot toggles halfway through each level.
vunits units 0 pwl(0 {5.5-1.0*creep} {tcreep} {5.5-1.0*creep} {9*tcreep} {5.5+2.1*creep} {9.2*tcreep} {5.5-1.0*creep}
+ {9.4*tcreep} {5.5-1.0*creep} {17.4*tcreep} {5.5+2.1*creep}
+ {tclock+0*tlevel} 5.5 {tclock+1*tlevel} 5.5 {tclock+1*tlevel+100p} 6.6 {tclock+2*tlevel} 6.6 {tclock+2*tlevel+100p} 7.7
+ {tclock+3*tlevel} 7.7 {tclock+3*tlevel+100p} 8.8 {tclock+4*tlevel} 8.8 {tclock+4*tlevel+100p} 9.9 {tclock+5*tlevel} 9.9 {tclock+5*tlevel+100p} 11.0
+ {tclock+6*tlevel} 11.0 {tclock+6*tlevel+100p} 12.1 {tclock+7*tlevel} 12.1 {tclock+7*tlevel+100p} 13.2 {tclock+8*tlevel} 13.2 {tclock+8*tlevel+100p} 5.5
+ {tclock+9*tlevel} 5.5 {tclock+9*tlevel+100p} 6.6 {tclock+10*tlevel} 6.6 {tclock+10*tlevel+100p} 7.7 {tclock+11*tlevel} 7.7 {tclock+11*tlevel+100p} 8.8
+ {tclock+12*tlevel} 8.8 {tclock+12*tlevel+100p} 9.9 {tclock+13*tlevel} 9.9 {tclock+13*tlevel+100p} 11.0 {tclock+14*tlevel} 11.0 {tclock+14*tlevel+100p} 12.1
+ {tclock+15*tlevel} 12.1 {tclock+15*tlevel+100p} 13.2)
vsign sign 0 pwl(0 1 {9.1*tcreep} 1 {9.2*tcreep} {1-2*creep} {17.5*tcreep} {1-2*creep} {17.6*tcreep} 1 {tclock+8*tlevel} 1 {tclock+8*tlevel+100p} -1)
bdiff diff 0 v = v(units) * v(sign) * 8.617333e-5 * (temper + 273.15)
bvcp drive_p 0 v = vcm + v(diff) / 2
bvcn drive_n 0 v = vcm - v(diff) / 2
rvcp drive_p vc_p 1k
rvcn drive_n vc_n 1k
xwvp vc_p 0 cparasitic c=20f
xwvn vc_n 0 cparasitic c=20f

* selects through 1 kohm, sel_i toggling beside hi and then sel_q beside lo
vsi si_s 0 pwl(0 0
+ {tclock+0.5*tlevel} 0 {tclock+0.5*tlevel+30p} {vdd_logic} {tclock+1.5*tlevel} {vdd_logic} {tclock+1.5*tlevel+30p} 0
+ {tclock+2.5*tlevel} 0 {tclock+2.5*tlevel+30p} {vdd_logic} {tclock+3.5*tlevel} {vdd_logic} {tclock+3.5*tlevel+30p} 0
+ {tclock+4.5*tlevel} 0 {tclock+4.5*tlevel+30p} {vdd_logic} {tclock+5.5*tlevel} {vdd_logic} {tclock+5.5*tlevel+30p} 0
+ {tclock+6.5*tlevel} 0 {tclock+6.5*tlevel+30p} {vdd_logic} {tclock+7.5*tlevel} {vdd_logic} {tclock+7.5*tlevel+30p} 0)
vsq sq_s 0 pwl(0 0
+ {tclock+8.5*tlevel} 0 {tclock+8.5*tlevel+30p} {vdd_logic} {tclock+9.5*tlevel} {vdd_logic} {tclock+9.5*tlevel+30p} 0
+ {tclock+10.5*tlevel} 0 {tclock+10.5*tlevel+30p} {vdd_logic} {tclock+11.5*tlevel} {vdd_logic} {tclock+11.5*tlevel+30p} 0
+ {tclock+12.5*tlevel} 0 {tclock+12.5*tlevel+30p} {vdd_logic} {tclock+13.5*tlevel} {vdd_logic} {tclock+13.5*tlevel+30p} 0
+ {tclock+14.5*tlevel} 0 {tclock+14.5*tlevel+30p} {vdd_logic} {tclock+15.5*tlevel} {vdd_logic} {tclock+15.5*tlevel+30p} 0)
bsib sib_s 0 v = v(vdd) - v(si_s)
bsqb sqb_s 0 v = v(vdd) - v(sq_s)
rsi si_s sel_i 1k
rsib sib_s sel_i_b 1k
rsq sq_s sel_q 1k
rsqb sqb_s sel_q_b 1k

bvc vc 0 v = v(vc_p) - v(vc_n)
.save v(ck_out_p) v(ck_out_n) v(ckp_s) v(ckn_s) v(sel_i) v(sel_q) v(vc) v(hi) v(lo)
.save @q.xmp.xa.xq14.qnpn13g2[ic] @q.xmp.xa.xq13.qnpn13g2[ic]
.option method=trap

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=15
let tck = 1 / 2.4e9

* creep with the clock still, in steps of a fifth of a period
* Gear integration here, because trap stops at ss_hot in the supply ramp with
* any step above a few ps.
option method=gear
let tslow = tck / 5
let tstop = 0.95e-6
tran $&tslow $&tstop 0 $&tslow
echo "window: assert points crossed"
let ix = @q.xmp.xa.xq14.qnpn13g2[ic]
let iy = @q.xmp.xa.xq13.qnpn13g2[ic]
wrdata window_creep.txt v(vc) v(hi) v(lo) ix iy

* start again without the creep and with the clock from 100 ns, in steps of a 50th of a period
* The clocked levels need the fine step everywhere, and a creep slow enough for the
* assert points would cost too many of them.
alterparam tclock=100n
alterparam creep=0
option method=trap
reset
let tfine = tck / 50
let tstop = 100e-9 + 16 * 20 * tck + 2 * tck
tran $&tfine $&tstop 0 $&tfine
echo "window: levels done"
let ix = @q.xmp.xa.xq14.qnpn13g2[ic]
let iy = @q.xmp.xa.xq13.qnpn13g2[ic]
wrdata window.txt v(ck_out_p) v(ck_out_n) v(ckp_s) v(ckn_s) v(sel_i) v(sel_q) v(vc) ix iy
rusage trantime totiter
.endc

.end
