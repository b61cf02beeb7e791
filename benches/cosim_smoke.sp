cowmix logic smoke run in d_cosim

* Build the logic with make rtl and run ngspice -b benches/cosim_smoke.sp from the
* project root, because sim_args is relative to the working directory.

* Inputs
* pd toggles until 600 ns, stays low across the swap at hi, and toggles again
* from 800 ns.
vclk clk 0 pulse(0 1.2 5n 30p 30p 6.637n 13.333n)
vrst rst_n 0 pwl(0 0 100n 0 100.03n 1.2)
vpd_early pd pd_late pulse(0 1.2 1n 30p 30p 1.4n 2.9n 206)
vpd_late pd_late 0 pulse(0 1.2 800n 30p 30p 1.4n 2.9n)
vhi hi 0 pwl(0 0 650n 0 650.03n 1.2)
vlo lo 0 0
vclk_ok clk_ok 0 1.2

* Bridges and logic
* A single threshold keeps clk from passing through the unknown state, which
* Icarus would take as a second rising edge. Every delay is set because XSPICE
* defaults to 1 ns.
.model to_logic adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model from_logic dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30p t_fall=30p)
.model cowmix d_cosim simulation="ivlng" sim_args=["build/rtl/cowmix_cosim.vvp"] delay=1p

ain [clk rst_n pd hi lo clk_ok] [d_clk d_rst_n d_pd d_hi d_lo d_clk_ok] to_logic

* d_cosim takes each vector most significant bit first
alogic [d_clk_ok d_lo d_hi d_pd d_rst_n d_clk]
+ [d_spare d_quad1 d_quad0 d_lol d_lock d_hold_b d_hold d_turbo_b d_turbo d_pol_b d_pol d_sel_q_b d_sel_q d_sel_i_b d_sel_i]
+ cowmix

aout [d_sel_i d_sel_i_b d_sel_q d_sel_q_b d_pol d_pol_b d_turbo d_turbo_b d_hold d_hold_b d_lock d_lol d_quad0 d_quad1]
+ [sel_i sel_i_b sel_q sel_q_b pol pol_b turbo turbo_b hold hold_b lock lol quad0 quad1] from_logic

.option method=trap

.control
tran 20p 1.1u

* Measure the event times
let lock_t = -1
let swap_t = -1
let hold_t = -1
meas tran lock_t when v(lock)=0.6 rise=1
meas tran swap_t when v(quad0)=0.6 rise=1
meas tran hold_t trig v(hold) val=0.6 rise=2 targ v(hold) val=0.6 fall=2

* Print the figures
let last = length(time) - 1
let quadrant = 2 * (v(quad1)[last] gt 0.6) + (v(quad0)[last] gt 0.6)
let lock_end = v(lock)[last] gt 0.6
let lol_end = v(lol)[last] gt 0.6
if lock_t > 0
  let lock_ns = lock_t * 1e9
  echo "lock_ns = $&lock_ns"
end
if swap_t > 0
  let swap_ns = swap_t * 1e9
  echo "swap_ns = $&swap_ns"
end
if hold_t > 0
  let hold_cycles = hold_t / 13.333n
  echo "hold_cycles = $&hold_cycles"
end
echo "quadrant = $&quadrant"
echo "lock = $&lock_end"
echo "lol = $&lol_end"
.endc

.end
