# Loop logic

The loop logic closes the phase loop around the analog blocks. It reads the bang-bang detector, chooses the quadrant of the phase mixers, sets the pump polarity, gear and hold, and reports lock. The loop runs on clk, the bus clock divided by 32 (50 to 75 MHz). The register port runs on the host's clock hclk, so status can be read while the bus clock is stopped. Every output to the analog blocks comes from a flop. The RTL is in `rtl/`, with `cowmix_top` as the top for synthesis.

| Module | Clock | Contents |
|---|---|---|
| pd_capture | clk | sticky bits on pd, the class pipeline, synchronisers for hi and lo |
| phase_fsm | clk | quadrant state, pol, hold, discard of classes around a swap |
| lock_detect | clk | reversals, one-sign runs, lock, the loss toggle |
| gear | clk | turbo and tracking |
| cowmix_logic | clk | clock-loss synchroniser and the four blocks above |
| dcc_monitor | clk | windows of the duty and integrator flags and of lock |
| bist | clk and hclk | self-test sequence on clk, time limit on hclk |
| regs | hclk and clk | register port, configuration handshake, status crossings, lol |
| sync_bus | hclk | synchroniser for a bus that changes in several bits |
| cowmix_top | both | reset synchronisers and the blocks above |
| cowmix_cosim, cowmix_cosim_host | | wrappers for d_cosim |

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk | in | logic clock from tspc16 |
| rst_n | in | reset, asserted low at any time, released on clk and on hclk inside the logic |
| pd | in | detector decision after cml2cmos, 1 when the output edge is late |
| hi, lo | in | boundary flags from qbd, asynchronous levels |
| clk_ok | in | clock activity from cml2cmos |
| duty_hi, duty_lo | in | duty sensor flags of clkamp, asynchronous levels |
| rng1_hi, rng1_lo, rng2_hi, rng2_lo | in | range flags of the two DCC integrators, asynchronous levels |
| hclk | in | host clock |
| psel, penable, pwrite, paddr[3:0], pwdata[7:0] | in | register port |
| prdata[7:0] | out | register read data, decoded from paddr without a clock |
| sel_i, sel_i_b | out | negation of slot X in both mixers |
| sel_q, sel_q_b | out | negation of slot Y (mixer B uses the complement) |
| pol, pol_b | out | pump polarity, sel_i XOR sel_q |
| turbo, turbo_b | out | pump gear |
| hold, hold_b | out | pump hold |
| lock | out | lock flag on clk |
| lol | out | STATUS.lol, sticky on hclk |
| quadrant[1:0] | out | quadrant number 0 to 3 on clk ({sel_q, pol}) |

Each `_b` output has its own flop and is never the inverse of its partner through a gate.

## Registers

A transfer is APB style without wait states. The address and data are set with psel in the setup cycle, and a write takes effect on the hclk edge that ends the cycle with penable high. Writes to read-only or unused addresses change nothing, and an unused address reads 0.

| Address | Register | Access | Reset | Contents |
|---|---|---|---|---|
| 0x0 | CTRL | read/write | 0x09 | bit 0 enable, bit 1 bist_start, bit 2 force_track, bit 3 relock_on_lol |
| 0x1 | STATUS | read, bit 1 write 1 to clear | 0x00 | bit 0 lock, 1 lol, 2 dcc_range, 3 clk_ok, 4 bist_done, 5 bist_pass, 7:6 quadrant |
| 0x2 | TURBO | read/write | 64 | logic cycles in turbo before tracking is forced |
| 0x3 | LOCKCFG | read/write | 6 | reversals that qualify lock |
| 0x4 | LOCKCNT | read | 0 | reversals counted since the last run longer than R (saturates at 255) |
| 0x5 | DCCMON | read | 0x00 | bit 0 duty_hi, 1 duty_lo, 2 rng1_hi, 3 rng1_lo, 4 rng2_hi, 5 rng2_lo, 6 dcc_range, 7 lock held, each over the last whole window |
| 0x6 | BISTHOLD | read/write | 64 | logic cycles that lock must hold in the self-test |
| 0x7 | ID | read | 0xC1 | constant |
| 0x8 | RUNLOCK | read/write | 6 | R, the longest one-sign run that lock allows |
| 0x9 | RUNTURBO | read/write | 7 | G, the one-sign run in tracking after which turbo returns |
| 0xA | LOLCFG | read/write | 30 | L, the one-sign run in lock after which lock is lost |
| 0xB | DCCWIN | read/write | 16 | DCC window in logic cycles |

The reset values are the parameters of `cowmix_top` and nowhere else. R, G and L are the values of the phase-domain model's logic settings. Each field has 8 bits, which holds the largest values the model has asked for (R 35, G 119 and L 165 at ss_hot on the pump in the tree), and the logic bench writes and reads those values as well as the defaults and 255.

enable clear holds the pump and clears lock, the gear and the class pipeline, as a clock loss does, but leaves lol alone. force_track keeps the gear in tracking. relock_on_lol clear keeps lock low after a loss of lock until the bit is set again.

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

The sel bit and pol change on the same edge on which hold rises, and hold stays high for exactly 2 logic cycles. When the class at the state machine already pushes toward the boundary, the swap is made on the edge after hi_sync or lo_sync rises and the pump is released on the third. Every class sampled while hold is high is discarded, and so is every class still in the pipeline at the swap, so they count as neither sign in the swap logic, the gear and the lock detector. The first usable class is the cycle that opens on the edge where hold falls, and it reaches the state machine six edges after the swap. A loop that dithers at a boundary cannot chatter, because a swap needs the detector to push vc toward the boundary for a whole logic cycle.

A class that starts a swap is never a reversal, because a change of sign at a boundary says nothing about the phase. It still sets the last sign. When the wanted phase lies inside the gap that a forward swap opens, the first usable class after each swap pushes back across the boundary and starts the next swap, so the loop goes back and forth with no reversal counted. Such a lock qualifies on one round trip instead (see below).

## Gear and lock

A loop locked where the mixer curve is flat dithers slowly, so a locked loop can show several one-sign cycles in a row. Lock and gear therefore work on reversals and one-sign runs. A reversal is a BOTH class, or a one-sign class of the other sign than the last one-sign class that starts no swap. Every one-sign class sets the last sign. A one-sign run is the number of successive one-sign classes of one sign, and a one-sign class of the other sign starts a new run of one whether or not it is a reversal. Discarded classes neither count nor break a run. A round trip is a swap that toggles the same select line as the swap before it, with no run longer than R since that swap.

| Rule | Action |
|---|---|
| LOCKCFG reversals with no run longer than R | lock set |
| a round trip | lock set |
| a run longer than R | reversal count cleared, round trip forgotten |
| a run longer than L while locked | lock cleared, loss toggle flips |
| reset, or the first reversal, a round trip or TURBO cycles in turbo | tracking |
| a run longer than G in tracking | turbo, lock kept |

G must be at least R + 1 and L more than G. A round trip qualifies lock only because every swap steps forward, which the quadrant bench proves. Where a swap steps backward, a loop that meets the falling edge of ckref inside the overlap of two quadrants gives the same classes as a lock in the gap and locks half a period from ckref.

## Reset and clock loss

| Output | Reset value |
|---|---|
| sel_i, sel_q, pol, quadrant | 0 |
| sel_i_b, sel_q_b, pol_b | 1 |
| turbo, hold | 1 |
| turbo_b, hold_b | 0 |
| lock, lol, prdata of every register but CTRL and ID | 0 |

Reset is asserted asynchronously and released by a two-flop synchroniser in each clock domain. The pump is held during reset and until the second clk edge after rst_n rises, so the preset vc is kept until the logic runs, and it then starts in turbo.

clk stops before clk_ok falls, so the loss of the clock must act without clk. A second synchroniser on clk, cleared by the reset pin itself or by clk_ok low, gives run_n, and the hold flop is its second stage. run_n clears lock, the reversal count and the runs, forces hold and turbo, forgets the last swap and empties the class pipeline at once. It returns two clk edges after clk_ok rises, so every flop it drives is released on clk as after a reset, lock needs LOCKCFG new reversals and acquisition restarts in turbo. hold falls on the second edge after clk_ok returns. The quadrant is kept through a clock loss.

lol is captured by a flop clocked by the fall of clk_ok, which toggles at every fall and is cleared by reset, so it is known while reset is held and no clock has run. lock_detect has a second toggle that flips at each loss of lock by a long run. Both toggles are synchronised to hclk, and STATUS.lol is set on every change of either one, so a second stop after a write-1-to-clear is recorded. A change wins over a clear in the same cycle.

## Crossings

Configuration is written on hclk and crosses to clk as one 60-bit word through a request and acknowledge toggle pair. The word that is sent holds still from the request until the acknowledge returns, and the clk side loads it on one clk edge, so a field never changes in the middle of a logic cycle. While clk is stopped the word waits, and the host still reads the value it wrote.

| Status | Crossing to hclk |
|---|---|
| lock, clk_ok, sel_i, sel_q, both toggles | two flops each; the quadrant is numbered on hclk from sel_i and sel_q, which change one at a time |
| LOCKCNT | Gray code on clk, then sync_bus, then back to binary |
| DCCMON | sync_bus, which takes a value only when two successive samples agree |
| bist_done, bist_pass | two flops each; pass is set one clk edge ahead of done |

For timing, pd reaches the asynchronous set pins of the two sticky flops, clk_ok reaches the clear of the clock-loss synchroniser and the clock of the lol flop, and hi, lo and the DCC flags enter through synchronisers. Constrain them as asynchronous inputs. The configuration word and the status buses cross between clk and hclk through the synchronisers above and need a maximum delay of one clk period rather than a timing path.

## DCC monitor and self-test

dcc_monitor counts windows of DCCWIN logic cycles. A flag in DCCMON is set for a window when its input was high on every cycle of that window, and dcc_range is the OR of the six flags. Bit 7 is set when lock stayed set through the window.

Writing CTRL.bist_start = 1 starts the self-test and writing it back to 0 clears its result. On clk the test waits for lock, then for the next whole DCC window, and fails if dcc_range is set at its end. It then counts BISTHOLD logic cycles, and fails if lock drops. A pass sets bist_pass and then bist_done. On hclk a limit of 16384 cycles (parameter BIST_LIMIT, 164 us at 100 MHz) ends a test that has not finished, with bist_done set and bist_pass clear, because clk stops with the bus clock. The limit must cover the longest test, about 11 us at 1.6 GHz with 255 in BISTHOLD and DCCWIN.

## Co-simulation

`make rtl` compiles `rtl/*.sv` with `iverilog -g2012 -s cowmix_cosim` into `build/rtl/cowmix_cosim.vvp`. cowmix_cosim holds the register port idle and hclk low, so every register keeps its reset value and lol stays 0. The wrappers have one input vector and one output vector, because vlnggen reorders ports.

| Vector | Bits |
|---|---|
| cowmix_cosim in[5:0] | clk_ok, lo, hi, pd, rst_n, clk (bit 0 is clk) |
| cowmix_cosim out[14:0] | spare (always 0), quadrant[1:0], lol, lock, hold_b, hold, turbo_b, turbo, pol_b, pol, sel_q_b, sel_q, sel_i_b, sel_i (bit 0 is sel_i) |
| cowmix_cosim_host in[27:0] | hclk, psel, penable, pwrite, paddr[3:0], pwdata[7:0], rng2_lo, rng2_hi, rng1_lo, rng1_hi, duty_lo, duty_hi, then the six inputs of cowmix_cosim |
| cowmix_cosim_host out[22:0] | prdata[7:0], then the fifteen outputs of cowmix_cosim |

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

`python3 -m pytest tests/test_rtl.py` compiles the RTL, runs every testbench in `tests/cases/` under vvp, and synthesises `cowmix_top` with Yosys. A testbench passes only when it prints its pass line and no error.

| Test | What it checks |
|---|---|
| reset_known | no X or Z on any output during and after reset, asynchronous assertion, reset with clk_ok low |
| swap_i, swap_q | sel_i toggles at hi on the first up-moving class, sel_q at lo on the first down-moving class, hold for exactly 2 cycles, the pump released on the third edge after hi_sync rises |
| reset_turbo | hold falls in turbo on the second edge after rst_n rises, and after clk_ok returns |
| no_swap | no swap at hi or lo while the class moves vc away |
| gear_cycle | turbo until the first reversal, no turbo after a run of G, turbo after G + 1 with lock kept, the TURBO limit |
| lock_count | a run longer than R clears the reversal count, lock at the sixth reversal after it |
| lock_loss | lock kept through a run of L, lost after L + 1 with lol set, relock with lol kept |
| clock_loss | clk_ok falling clears lock and forces hold without a clk edge, lol on hclk, relock |
| round_trip | a swap every 6 edges while each swap reverses the detector, lock and tracking on the first swap back with no reversal counted, ordinary crossing still one-sign |
| cosim_ports, cosim_host_ports | bit order of both wrappers against the named ports |
| synthesis | Yosys with read_slang and with read_verilog -sv, no latch and no logic loop, every flop mapped to a kit cell |

The logic bench (bench `logic`, `python3 -m cowmix.entry logic`) runs `cowmix_top` in Icarus under cocotb. The closed-loop cases step the phase-domain model's plant (`cowmix.model.Plant`, typed-in corner parameters) through 32 bus cycles a logic cycle and play its decisions to pd as one class a cycle. The bench prints each case's result and `failures`, and exits non-zero when cocotb, Icarus or the model is missing or the simulator stops. The reset bench (bench `reset`, `benches/reset.sv`) holds rst_n low with no clk or hclk edge and clk_ok low, releases it, moves clk_ok without a clock, and then runs both clocks, checking all 22 output bits from the first sample.

`python3 -m pytest tests/test_logic_table.py` plays the same detector streams through the model's `Logic` and through `cowmix_logic` in Icarus (`tests/table/logic_table.sv`, vectors written into a temporary folder) and compares the quadrant, hold, gear, lock, reversal count, one-sign run, reversal and round trip after every edge. Its streams are a ping-pong in the gap, from reset and after a long run in turbo, the same classes with runs longer than R between swaps, the zeros after a swap of finding 30 of the design review (one count), plain reversals with a loss of lock, and two random streams of 800 cycles, at the defaults and at small R, G and L.

Results of `signoff sim -j 1 signoff/cowmix.toml logic reset` at commit 7be2f3a (RTL, Icarus 13.0, cocotb 2.1.0, model plant with typed-in corners, at 2.4 GHz unless stated). The closed-loop cases run the plant from before the reset release.

| Case | Result | Figures |
|---|---|---|
| pattern_OBZB, pattern_OOOBZB, pattern_OOBZZB | pass | after a long run clears the count, lock exactly on the window of the sixth reversal (13, 15 and 15), no turbo while locked |
| quadrant_walk | pass | all eight swaps, two from each quadrant, hold 2 cycles, STATUS quadrant on hclk |
| model_settings | pass | TURBO 64, LOCKCFG 6, R 6, G 7, L 30 as in the model, and R 35, G 119, L 165 written and read |
| register_fields | pass | every field at its default and largest value, on hclk and on clk |
| register_bad_writes | pass | read-only, unused and setup-only writes change nothing |
| control_bits | pass | enable, force_track, relock_on_lol |
| dcc_window_flags | pass | a flag held through a window is kept, one that drops for a cycle is not |
| lockcnt_while_counting | pass | 36 reads while the count rose to 40 and was cleared twice, each a value the counter held |
| restart_needs_new_reversals | pass | lock at the sixth usable reversal after the restart, turbo restarted |
| two_stops_with_clear | pass | lol set by both stops with a write-1-to-clear between them |
| bist_timeout | pass | done with pass clear after 164.6 us of hclk with the bus clock stopped |
| step_across_boundary | pass | ss_hot, R 35, G 119 and L 165, 1 swap in the step, longest one-sign run 54 against L, final skew -2.7 ps |
| lock_at_1g6 | pass | tt at 1.6 GHz, half a bus period from lock, lock by reversals 459 ns after the release of reset, skew -2.6 ps |
| clock_stop_relock | pass | tt, 2 us stop with the held pump leaking, relock 164 ns after restart |
| bist_good_clock | pass | tt, 50% input, STATUS 0x79 after 1.28 us |
| bist_duty_42 | pass | 42% input, duty_lo from the plant's duty, dcc_range set, done with pass clear |
| ping_pong_true | pass | ss_hot, rising edge of ckref in the 0/1 gap, lock by a round trip 173 ns after the release, 18 swaps, skew -2.7 ps |
| ping_pong_false | pass | ss_hot, falling edge of ckref in the 0/1 gap, the loop leaves that boundary with no swap there and locks on a round trip at the 3/0 boundary 306 ns after the release, skew -2.6 ps |
| failures | 0 | |
| unknown_outputs (bench `reset`) | 0 | |

Every closed-loop lock is checked against the rule that set it (LOCKCFG reversals in the count, or a swap back to the quadrant before the last swap). The duty sensor and DCC flags follow the plant's input duty every logic cycle, from the clkamp sensor thresholds (43.5 and 56.5%) and the DCC's reach of 5.6% of duty, because the model has no duty path. The boundary cases run at ss_hot because the typed tt and ff_cold plants step backward at their swaps (see the note on backward swaps in the typed tt and ff_cold plants). A torn LOCKCNT read cannot appear in an RTL simulation, which has no metastability, so the case checks the values read but only the Gray code itself guards the crossing. No timing run of the logic through the OpenROAD flow has been made.
