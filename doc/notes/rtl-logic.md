# Loop logic

The loop logic closes the phase loop around the analog blocks. It reads the bang-bang detector, chooses the quadrant of the phase mixers, sets the pump polarity, gear and hold, and reports lock. It runs on clk, the bus clock divided by 32 (50 to 75 MHz), and every output comes from a flop. The RTL is in `rtl/`, with `cowmix_logic` as the top and `cowmix_cosim` as its wrapper for d_cosim.

| Module | Contents |
|---|---|
| pd_capture | sticky bits on pd, the class pipeline, synchronisers for hi and lo |
| phase_fsm | quadrant state, pol, hold, discard of classes around a swap |
| gear | turbo and tracking |
| lock_detect | lock, loss of lock, lol |
| cowmix_logic | reset synchroniser, clock-loss synchroniser, the four blocks |

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk | in | logic clock from tspc16 |
| rst_n | in | reset, asserted low at any time, released on clk inside the logic |
| pd | in | detector decision after cml2cmos, 1 when the output edge is late |
| hi, lo | in | boundary flags from qbd, asynchronous levels |
| clk_ok | in | clock activity from cml2cmos |
| sel_i, sel_i_b | out | negation of slot X in both mixers |
| sel_q, sel_q_b | out | negation of slot Y (mixer B uses the complement) |
| pol, pol_b | out | pump polarity, sel_i XOR sel_q |
| turbo, turbo_b | out | pump gear |
| hold, hold_b | out | pump hold |
| lock | out | lock flag |
| lol | out | loss of lock, sticky until reset |
| quadrant[1:0] | out | quadrant number 0 to 3 ({sel_q, pol}) |

Each `_b` output has its own flop and is never the inverse of its partner through a gate.

| Parameter | Default | Meaning |
|---|---|---|
| TURBO | 64 | logic cycles in turbo before tracking is forced |
| LOCK_COUNT | 6 | successive both-sign cycles that set lock |
| LOL_COUNT | 16 | successive one-sign cycles in lock that clear it and set lol |

## Detector classes

The pump raises vc = vc_p - vc_n while pd equals pol and lowers it otherwise. The logic cannot sample pd on clk, because a dither whose period divides 32 would alias to a constant. Instead, pd sets one of two sticky flops through its asynchronous set (one while pd is 1, one while it is 0), so a single 2.4 GHz pulse is kept. Both are sampled and cleared on every clk edge and then pass two more flops. Each logic cycle therefore gets one class: ONES, ZEROS or BOTH.

A pd level that is present at a clk edge is kept by its sticky bit into the next cycle. A change of sign therefore always gives at least one BOTH cycle, and two one-sign cycles of opposite sign can never be adjacent.

A cycle that starts at clk edge n is sampled on edge n + 1 and acts on the outputs at edge n + 4. hi and lo pass two-flop synchronisers, so a change reaches the state machine two edges later.

## Quadrant swaps

The quadrant starts at 0 (sel_i = sel_q = 0). A swap is made on one usable one-sign class:

| Condition | Action |
|---|---|
| hi asserted, class moves vc up (ONES with pol = 1, ZEROS with pol = 0) | toggle sel_i |
| lo asserted, class moves vc down (ONES with pol = 0, ZEROS with pol = 1) | toggle sel_q |

The sel bit and pol change on the same edge on which hold rises, and hold stays high for exactly 4 logic cycles. Every class sampled while hold is high is discarded, and so is every class still in the pipeline at the swap, so they count as neither sign in the swap logic, the gear and the lock detector. The first usable class is the cycle that opens on the edge where hold falls, and it reaches the state machine eight edges after the swap. A loop that dithers at a boundary cannot chatter, because a swap needs the detector to push vc toward the boundary for a whole logic cycle.

## Gear and lock

turbo is high from reset. The first BOTH cycle changes the gear to tracking, and so does the TURBO limit. In tracking, two successive one-sign cycles return the gear to turbo without touching lock, and the next BOTH cycle returns it to tracking.

lock is set by LOCK_COUNT successive BOTH cycles. While lock is set, LOL_COUNT successive one-sign cycles clear it and set lol. After that, lock can be set again in the same way, and lol stays set until reset. Discarded classes do not break a run.

## Swap across the wanted phase

When the wanted phase lies inside the small step between two quadrants, every swap reverses the detector sign. The state machine then swaps back and forth with only one-sign classes, and neither gear nor lock would ever see a BOTH cycle. For this reason, the first usable class after a swap is passed to gear and lock_detect as BOTH when its sign is the opposite of the class that started the swap. The swaps themselves are unchanged, so the loop dithers across the step, which is below 0.5% weight on each side. A first class with the same sign as the starting one is an ordinary crossing and counts as one-sign.

## Reset and clock loss

| Output | Reset value |
|---|---|
| sel_i, sel_q, pol, quadrant | 0 |
| sel_i_b, sel_q_b, pol_b | 1 |
| turbo, hold | 1 |
| turbo_b, hold_b | 0 |
| lock, lol | 0 |

Reset is asserted asynchronously and released by a two-flop synchroniser. The pump is held during reset and until the fifth clk edge after rst_n rises, so the preset vc is kept until the logic runs.

clk stops before clk_ok falls, so the loss of the clock must act without clk. A second synchroniser, cleared by reset or by clk_ok low, gives run_n. run_n clears lock, forces hold and turbo, and empties the class pipeline at once. It returns two clk edges after clk_ok rises, so every flop it drives is released on clk as after a reset. hold falls on the third edge after clk_ok returns. lol is set directly by clk_ok low (outside reset) and is cleared by reset on the next clk edge, because the only cell in the kit's library with both an asynchronous set and clear is a scan flop that Yosys does not map. The quadrant is kept through a clock loss.

For timing, pd reaches the asynchronous set pins of the two sticky flops, and clk_ok reaches the clear of the clock-loss synchroniser and the set of lol. Constrain pd, hi, lo and clk_ok as asynchronous inputs.

## Co-simulation

`make rtl` compiles `rtl/*.sv` with `iverilog -g2012 -s cowmix_cosim` into `build/rtl/cowmix_cosim.vvp`. The wrapper has one input vector and one output vector, because vlnggen reorders ports.

| Vector | Bits |
|---|---|
| in[5:0] | clk_ok, lo, hi, pd, rst_n, clk (bit 0 is clk) |
| out[14:0] | spare (always 0), quadrant[1:0], lol, lock, hold_b, hold, turbo_b, turbo, pol_b, pol, sel_q_b, sel_q, sel_i_b, sel_i (bit 0 is sel_i) |

d_cosim connects the first node of each bracket to the most significant bit, so list the nodes in the order of the table:

```
.model to_logic adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model from_logic dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30p t_fall=30p)
.model cowmix d_cosim simulation="ivlng" sim_args=["build/rtl/cowmix_cosim.vvp"] delay=1p
alogic [d_clk_ok d_lo d_hi d_pd d_rst_n d_clk]
+ [d_spare d_quad1 d_quad0 d_lol d_lock d_hold_b d_hold d_turbo_b d_turbo d_pol_b d_pol d_sel_q_b d_sel_q d_sel_i_b d_sel_i]
+ cowmix
```

The path in sim_args is relative to the directory in which ngspice runs. Use one threshold in the adc_bridge (in_low equal to in_high), because an input that passes through the unknown state gives Icarus a second rising edge on clk. Set every bridge and d_cosim delay, because XSPICE defaults to 1 ns.

## Verification

`python3 -m pytest tests/test_rtl.py` compiles the RTL, runs every bench in `tests/cases/` under vvp, and synthesises the logic with Yosys. A bench passes only when it prints its pass line and no error.

| Test | What it checks |
|---|---|
| reset_known | no X or Z on any output during and after reset, asynchronous assertion, reset with clk_ok low |
| swap_i | sel_i toggles at hi on the first up-moving class, hold high for exactly 4 cycles, quadrant 1 |
| swap_q | sel_q toggles at lo on the first down-moving class, hold for 4 cycles, quadrant 3 |
| no_swap | no swap at hi or lo while the class moves vc away |
| gear_cycle | turbo, tracking, turbo after two one-sign cycles with lock kept, tracking again, TURBO limit |
| lock_count | no lock after five BOTH cycles, lock on the sixth |
| lock_loss | lock kept after 15 one-sign cycles, lost on the 16th with lol set, relock with lol kept |
| clock_loss | clk_ok falling clears lock, sets lol and forces hold without a clk edge, hold until clk_ok is synchronised, relock |
| swap_reversal | lock and tracking while each swap reverses the detector, ordinary crossing still one-sign |
| cosim_ports | bit order of cowmix_cosim against the named ports |
| synthesis | Yosys with read_slang and with read_verilog -sv, no latch and no logic loop, every flop mapped to a kit cell |

`benches/cosim_smoke.sp` runs the compiled logic in ngspice through d_cosim. Run `ngspice -b benches/cosim_smoke.sp` from the project root after `make rtl`. pd toggles until 600 ns, stays low across a swap at hi (asserted at 650 ns), and toggles again from 800 ns.

| Figure | Value |
|---|---|
| lock_ns | 285.04 |
| swap_ns | 685.03 |
| hold_cycles | 4 |
| quadrant | 1 |
| lock | 1 |
| lol | 0 |

The register block, DCC monitor and BIST are not written yet. Until they are, TURBO, LOCK_COUNT and LOL_COUNT are parameters rather than registers. No timing run of the logic through the OpenROAD flow has been made.
