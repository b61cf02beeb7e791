* loop: the whole deck on transistors with the logic in d_cosim

.include $ROOT/spice/mixpair.sp
.include $ROOT/spice/cowmix.sp
.include $ROOT/benches/receivers.inc

* run settings, set by the loop bench for each run
.param period = 416.6667p
.param delay = 100p
.param vc = 0
.param step_cycle = 700
.param shift = 0
.param stop_cycles = 1550
.param release_cycles = 24

.param ck_high = {vdd}
.param ck_low = {vdd - 0.3}
.param ck_swing = 0.3
.param first = 100p
.param ref_first = {first + delay}
.param rise = {40p / period}
.param fall = {0.5 + rise}
.param tstep = {min(period / 50, 6p)}
.param release = {release_cycles * period}

* step switch while old and new ckref are both low, so no glitch
.param step_late = {first + delay + step_cycle * period + min(0, shift)}
.param step_early = {first + delay + (step_cycle - 0.5 + rise) * period + max(0, shift)}
.param step_at = {(step_early + step_late) / 2}

* supplies from a 2 ns ramp
* The whole deck has no DC operating point that ngspice finds, so every run starts
* from zero with uic. The load supply is apart, so power counts the IP alone.
vccip vcc_ip 0 pwl(0 0 2n {vdd})
vddip vdd_ip 0 pwl(0 0 2n {vdd_logic})
vccload vcc_load 0 pwl(0 0 2n {vdd})

* bus clock and reference through 50 ohm, 40 ps edges
* Behavioural trapezoids set no break points, where a pwl source would stop the step
* at each of its four corners a cycle. Braces hold bare names only, because numparam
* drops a product that follows a braced expression.
bckinp ckin_sp 0 v={ck_low} + {ck_swing} * max(0, min(1, min(((time - {first}) / {period} - floor((time - {first}) / {period})) / {rise}, ({fall} - ((time - {first}) / {period} - floor((time - {first}) / {period}))) / {rise})))
bckinn ckin_sn 0 v={ck_high} - {ck_swing} * max(0, min(1, min(((time - {first}) / {period} - floor((time - {first}) / {period})) / {rise}, ({fall} - ((time - {first}) / {period} - floor((time - {first}) / {period}))) / {rise})))
rckinp ckin_sp ckin_p 50
rckinn ckin_sn ckin_n 50
bckrefp ckref_sp 0 v={ck_low} + {ck_swing} * max(0, min(1, min(((time - {ref_first} - {shift} * u(time - {step_at})) / {period} - floor((time - {ref_first} - {shift} * u(time - {step_at})) / {period})) / {rise}, ({fall} - ((time - {ref_first} - {shift} * u(time - {step_at})) / {period} - floor((time - {ref_first} - {shift} * u(time - {step_at})) / {period}))) / {rise})))
bckrefn ckref_sn 0 v={ck_high} - {ck_swing} * max(0, min(1, min(((time - {ref_first} - {shift} * u(time - {step_at})) / {period} - floor((time - {ref_first} - {shift} * u(time - {step_at})) / {period})) / {rise}, ({fall} - ((time - {ref_first} - {shift} * u(time - {step_at})) / {period} - floor((time - {ref_first} - {shift} * u(time - {step_at})) / {period}))) / {rise})))
rckrefp ckref_sp ckref_p 50
rckrefn ckref_sn ckref_n 50

* data receivers on ckout
xrx ckout_p ckout_n vcc_load 0 receivers

* logic in d_cosim
* One threshold, because a clock passing through the unknown state gives Icarus a
* second edge. The bench links the compiled logic of the run as logic.vvp.
.model logic_in adc_bridge(in_low={vdd_logic / 2} in_high={vdd_logic / 2} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd_logic} out_undef={vdd_logic / 2} t_rise=30p t_fall=30p)
.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=1p
alogic_in [clk_ok lo hi pd rst_n clk] [clk_ok_d lo_d hi_d pd_d rst_n_d clk_d] logic_in
alogic [clk_ok_d lo_d hi_d pd_d rst_n_d clk_d] [spare_d quad1_d quad0_d lol_d lock_d hold_b_d hold_d turbo_b_d turbo_d pol_b_d pol_d sel_q_b_d sel_q_d sel_i_b_d sel_i_d] logic
alogic_out [spare_d quad1_d quad0_d lol_d lock_d hold_b_d hold_d turbo_b_d turbo_d pol_b_d pol_d sel_q_b_d sel_q_d sel_i_b_d sel_i_d] [spare quad1 quad0 lol lock hold_b hold turbo_b turbo pol_b pol sel_q_b sel_q sel_i_b sel_i] logic_out
vrst rst_n 0 pwl(0 0 {release} 0 {release + 50p} {vdd_logic})

* the IP
xtop ckin_p ckin_n ckref_p ckref_n ckout_p ckout_n clk pd hi lo clk_ok duty_hi duty_lo rng1_hi rng1_lo rng2_hi rng2_lo
+ sel_i sel_i_b sel_q sel_q_b pol pol_b turbo turbo_b hold hold_b vc_p vc_n vbg vcc_ip vdd_ip 0 cowmix

* vc preset as a difference
* The supplies start at zero, so a common mode at time zero would forward-bias every
* control pair. cap_cmim sits behind a series resistor, so its inner plate is preset too.
.ic v(vc_p)={vc / 2}
.ic v(xtop.xcp.xc1.1)={vc / 2}
.ic v(vc_n)={-vc / 2}

* trap with the step capped at 6 ps
* A CML latch deciding from balance makes the trapezoidal Jacobian singular at a step of
* twice its regeneration time constant (about 9 ps). A 1 Tohm shunt on every node lets the
* level-shift diodes of cml2cmos pass their near-zero currents, and KLU factors the deck fastest.
.tran {tstep} {stop_cycles * period} 0 {tstep} uic
.option method=trap rshunt=1e12 xtrtol=7 klu

.control
save v(ckout_p) v(ckout_n) v(ckref_p) v(ckref_n) v(vc_p) v(vc_n) v(lock) v(sel_i) v(sel_q) v(turbo) v(hold) v(clk_ok) i(vccip) i(vddip)
set wr_singlescale
set wr_vecnames
option numdgt=9
run
rusage all
wrdata loop.txt v(ckout_p) v(ckout_n) v(ckref_p) v(ckref_n) v(vc_p) v(vc_n) v(lock) v(sel_i) v(sel_q) v(turbo) v(hold) v(clk_ok) i(vccip) i(vddip)
.endc
.end
