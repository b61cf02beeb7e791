* quadrant: phase step at every quadrant swap, mixpair with qbd, cp and the phase FSM

.include $ROOT/spice/mixpair.sp

.param tbus={1e-9/fclk_ghz} tedge=40p swing=0.3
.csparam tbus_cs={1e-9/fclk_ghz}

* supplies from a 20 ns ramp
* With a 2 ns ramp, trap stopped at ss_hot inside the ramp with a time step too small.
vcc vcc 0 pwl(0 0 20n {vdd})
vdd vdd 0 pwl(0 0 20n {vdd_logic})

* bias cell, one output for each block, spares into diode loads
.subckt spare a
xm a a 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
.ends spare
xbias vbg ib_div ib_a ib_b ib_x ib_buf ib_qbd ib_cp ib7 ib8 ib9 ib10 ib11 ib12 ib13 vcc 0 bias
xs7 ib7 spare
xs8 ib8 spare
xs9 ib9 spare
xs10 ib10 spare
xs11 ib11 spare
xs12 ib12 spare
xs13 ib13 spare

* bus clock at CML levels through 50 ohm, 40 ps edges
* The clock runs only in the measuring windows around the swaps, because the
* slow vc travel between them needs no clock. The gate changes on a falling edge,
* so no short pulse reaches qdiv. The clocks are digital, so a stopped bus clock
* leaves no break point in the analog time steps.
vosc osc_ctl 0 0
abus osc_ctl bus_d bus_clock
.model bus_clock d_osc(cntl_array=[-1 1] freq_array=[{fclk_ghz*1e9} {fclk_ghz*1e9}] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
abus_fall bus_d bus_fall_d inverter
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
agate clock_on_d bus_fall_d NULL NULL gate_d gate_b_d gate_flop
.model gate_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
aand [bus_d gate_d] ck_d gate_and
.model gate_and d_and(rise_delay=1p fall_delay=1p)
ack [ck_d] [ck_unit] unit_out
bckp ckp_s 0 v = (vdd - swing + swing * v(ck_unit)) * min(time / 20n, 1)
bckn ckn_s 0 v = (vdd - swing * v(ck_unit)) * min(time / 20n, 1)
rckp ckp_s ck_p 50
rckn ckn_s ck_n 50

* time-step limits, on nodes that load nothing
* The steps are capped at a 32nd of the bus period while the bus clock runs and
* for four logic cycles after it stops, through events of a gated digital clock at
* 16 times its rate. Between the windows a cap of a fifth of the bus period is enough,
* because vc moves slowly and nothing else switches.
afine osc_ctl fine_d fine_clock
* Its edges sit a quarter of its own period away from every bus edge, because two
* break points a rounding error apart stop the run with a time step too small.
.model fine_clock d_osc(cntl_array=[-1 1] freq_array=[{16*fclk_ghz*1e9} {16*fclk_ghz*1e9}] duty_cycle=0.5 init_phase=90 rise_delay=1p fall_delay=1p)
afine_gate [fine_d fine_en_d] fine_on_d gate_and
afine_out [fine_on_d] [fine] step_out
.model step_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=1p t_fall=1p)
rfine fine 0 1meg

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

* pump and detector on one vc, up at CML levels through 50 ohm
xcp up_p up_n pol pol_b turbo turbo_b hold hold_b vc_p vc_n ib_cp vcc 0 cp
xqbd vc_p vc_n hi lo ib_qbd vcc vdd 0 qbd
xwvp vc_p 0 cparasitic c=20f
xwvn vc_n 0 cparasitic c=20f

* preset of vc to 6.2 VT after the reset, about 0.4 VT short of the first assert point
* The switch forces only the difference, through 200 ohm, and opens when vc is let
* go in turbo. Its sign follows pol, because the boundary ahead is hi where pol = 0
* and lo where pol = 1.
.model preset_switch sw vt=0.5 vh=0.1 ron=200 roff=1e12
spreset vc_p target preset_on 0 preset_switch
btarget target 0 v = v(vc_n) + (1 - 2 * v(pol) / vdd_logic) * 6.2 * 8.617333e-5 * (temper + 273.15)
rupp up_p_s up_p 50
rupn up_n_s up_n 50

* logic clock at half the bus rate, rising on a falling bus edge
* The loop divides by 32. The faster clock only shortens the waits, and the
* FSM's rules are counted in its own cycles.
alogic_clock bus_fall_d clk_d logic_divider
.model logic_divider d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1p fall_delay=1p)
* The reset holds the preset until 70 ns, because at ss_hot the bias cell and
* the pump come up only after about 60 ns.
vrst rst_n 0 pwl(0 0 70n 0 70.05n {vdd_logic})

* FSM and bench sequencer in d_cosim, every bridge delay set
.model logic_in adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=30p t_fall=30p)
.model unit_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=40p t_fall=40p)
.model gate_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=10p t_fall=10p)
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/quadrant.vvp"] delay=1p
alogic_in [rst_n hi lo] [rst_n_d hi_d lo_d] logic_in
* d_cosim takes the first node of a bracket as the most significant bit
alogic [lo_d hi_d rst_n_d clk_d] [preset_d fine_en_d valid_d done_d clock_on_d turbo_b_d turbo_d pd_b_d pd_d
+ hold_b_d hold_d pol_b_d pol_d sel_q_b_d sel_q_d sel_i_b_d sel_i_d] logic
alogic_out [sel_i_d sel_i_b_d sel_q_d sel_q_b_d pol_d pol_b_d hold_d hold_b_d turbo_d turbo_b_d done_d valid_d]
+ [sel_i sel_i_b sel_q sel_q_b pol pol_b hold hold_b turbo turbo_b done valid] logic_out
aup [pd_d] [pd_unit] unit_out
bupn up_n_s 0 v = (vdd - swing + swing * v(pd_unit)) * min(time / 20n, 1)
bupp up_p_s 0 v = (vdd - swing * v(pd_unit)) * min(time / 20n, 1)
aclock_on [gate_d] [clock_on] gate_out
apreset [preset_d] [preset_on] gate_out

* loads on the logic outputs
xlhi hi 0 cparasitic c=10f
xllo lo 0 cparasitic c=10f

bvc vc 0 v = v(vc_p) - v(vc_n)

.save v(ck_out_p) v(ck_out_n) v(ckp_s) v(ckn_s) v(sel_i) v(sel_q) v(vc) v(hi) v(lo) v(clock_on) v(done) v(valid) v(hold)
.save v(preset_on) v(i_p) v(i_n) v(xmp.j_p) v(xmp.j_n)
.save @q.xmp.xa.xq14.qnpn13g2[ic] @q.xmp.xa.xq13.qnpn13g2[ic]
.option method=trap xtrtol=7

.control
set noaskquit
let tbus = tbus_cs
let tstep = tbus / 5
let tstop = 1.5e-6
stop when v(done) > 0.9
tran $&tstep $&tstop 0 $&tstep
let tend = time[length(time) - 1]
echo "quadrant: run ended at $&tend s"

* slot currents of mixer A for the weight measure
let ix = @q.xmp.xa.xq14.qnpn13g2[ic]
let iy = @q.xmp.xa.xq13.qnpn13g2[ic]
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata quadrant.txt v(ck_out_p) v(ck_out_n) v(ckp_s) v(ckn_s) v(sel_i) v(sel_q) v(vc) v(hi) v(lo) v(clock_on) v(done) v(preset_on) v(i_p) v(i_n) v(xmp.j_p) v(xmp.j_n) ix iy
rusage trantime totiter
.endc

.end
