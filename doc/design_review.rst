Design review
=============

The plan was read for faults before any circuit was designed, by readers who had only the specification and the plan. Each fault below was shown by a concrete failing case, and the plan was changed as stated. No limit was eased. The last column names the test or run that covers the fault, or says plainly that none does yet. A fault that is not covered yet also stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A DCC port shifts edges by a time, so its range in duty is 1.5 times larger at 2.4 GHz than at 1.6 GHz. A flag taken from the correction cannot keep a 45% input clear at 1.6 GHz and still flag a 42% input at 2.4 GHz.
     - high
     - The flag comes from a duty sensor on the first stage of clkamp, ahead of the correction, compared at +-6.5% of duty against a fraction of its own swing. The correction reaches 17.5 ps of edge shift. The monitor also flags a saturated integrator. The BIST rows run at 1.6 and 2.4 GHz.
     - The clkamp bench prints the sensor's flags at 42, 45, 55 and 58% at both clock rates. The clockpath bench (rows duty, duty_mm, duty_flag_clear) runs in every signoff run, and the bist bench (row bist_dcc_flag) is not built. The logic bench's case bist_duty_42 raises the flag and fails the self-test.
   * - 2
     - ckin fed both the clock amplifier and the detector, so a phase step on it reached the detector one path delay later and was never seen. Lock sat at a corner-dependent place, so a 60-degree start crossed a quadrant boundary only by chance.
     - high
     - The detector samples a separate reference input, ckref, from its own source. The loop bench places lock 15 degrees past the quadrant 0/1 boundary from the curve it measures at the corner, starts 60 degrees before lock on the other side, and steps ckref back 30 degrees across the same boundary.
     - The loop bench (rows lock_tt, lock, crossing_tt, crossing, dither), which counts the swaps before and after the step apart. Row model_step is printed by the loop bench, which fits the model at its own corner, and is unmet (doc/notes/model-step-error.md).
   * - 3
     - A 30-degree step takes 6 to 48 one-sign logic cycles near a quadrant end, so a loss-of-lock count of 4 fires on the loop's own step.
     - high
     - In tracking, two one-sign cycles return the gear to turbo and the lock flag is kept. Loss of lock needs 16 one-sign cycles by default.
     - The loop bench (row lock) and the logic bench's case that steps the model 30 degrees across a boundary with ss_hot parameters and expects no loss of lock. Loss of lock now needs L one-sign cycles (30 by default).
   * - 4
     - Both ends of a quadrant lie in the bend of the control pair, a swap takes 4 to 5 logic cycles, and a 45% input may need two swaps, so the lock time came to 560 to 720 ns against 500 ns.
     - high
     - Turbo slews at least 3 mV of vc per bus cycle at 1.6 GHz, a swap holds the pump for 4 logic cycles, two swaps are allowed, and the budget is 420 ns.
     - The model bench (row lock_time), swept over 40 start phases, both directions and 45, 50 and 55% inputs. Not met: 720 to 2000 ns, which stands in the pending list.
   * - 5
     - A bus clock that stops leaves lock set, the pump runs vc to a rail, the registers on the logic clock cannot be read, and the BIST waits forever.
     - medium
     - cml2cmos on I gives clk_ok from an activity detector that needs no clock. Its fall holds the pump and clears lock at once and sets lol. The register port runs on the host clock, and the BIST has a time limit.
     - The cml2cmos bench shows clk_ok falling and returning, and the logic bench's cases clock_stop_relock (2 us stop, lock cleared, lol set and read on hclk, relock) and bist_timeout.
   * - 6
     - 250 core-minutes of benches exceed CI's time on a two-core machine, and a BIST from reset is longer than signoff's run limit.
     - high
     - A whole signoff run must stay within 200 core-minutes and a transistor run within 8 minutes. Whole-deck benches are capped in bus cycles, and the BIST bench starts from preset lock.
     - The table of core-minutes per bench in the README, from the signoff run. The budget is not met: a whole-deck loop run takes 106 to 114 core-minutes. The BIST bench is not built. Both stand in the pending list.
   * - 7
     - hv PMOS diode loads put vc near 1.2 V in turbo, which leaves no headroom for a follower to the control pairs or for their tail.
     - medium
     - vc drives the control pairs directly with a common mode of at least 1.25 V in both gears, and turbo must not move it. pol is applied ahead of the pump. No npn13G2 sees more than 1.3 V from collector to emitter or 0.3 V of forward base-collector voltage.
     - The headroom bench (rows npn_vce, npn_vbc) on the whole deck at every corner with self-heating on, and the cp bench's common mode in both gears (1.37 to 1.64 V).
   * - 8
     - Hysteresis of three times the dither lets a swap happen at 2.4 to 4.6% of weight after a step back, a 7 to 13 ps phase step against the 5 ps row.
     - medium
     - The boundary detector's hysteresis is set in control voltage and lies wholly beyond the 0.5% point (assert below 0.25%, release above 0.5%).
     - The qbd bench, which reads the thresholds as weight on a mixer's own control pair: assert at 0.24% and release at 0.47 to 0.50% at every corner (commit 70bacf3). The quadrant bench no longer swaps from inside the hysteresis band, so that part is not covered (pending review-8).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The loop bench locks 10 to 20 degrees past a boundary, where the phase slope against vc is 17 to 34% of its mid-curve value. A tracking step that dithers 24 ps at mid-curve reads 4 to 8 ps there and passes the dither row.
     - high
     - The loop bench adds a short run that starts in lock at mid-curve (vc near zero), and dither_pp_ps is the worst of all lock positions.
     - The loop bench, whose mid-curve run starts in lock at the steepest point of the curve, beside the acquisition and step runs past the boundary.
   * - 10
     - If the wanted phase lies inside the small step between two quadrants, each swap reverses the detector's sign, so the FSM swaps back and forth, the gear stays in turbo and lock is never flagged.
     - medium
     - gear and lock_detect count the first cycle after a swap as a cycle with both signs when its sign is the reverse of the one that started the swap.
     - The RTL unit test of the swap reversal, and the model bench's sweep of the lock position every 0.25 degrees across both boundaries.
   * - 11
     - The loop and quadrant benches cross only the quadrant 0/1 boundary, so an open lo net or a lo comparator that trips at 3% weight passes every row.
     - medium
     - The quadrant bench must turn through all four boundaries in both directions through the analog top's connections, report the largest step and fail when a swap is missing.
     - The quadrant bench turns through all four boundaries through the FSM and fails when a swap is missing, and runs in every CI again. It swaps forward only, so the reverse direction is not played (pending review-11).

Review of the first landing
---------------------------

The first landing was read block by block, its logic and measurements were run against their own cases, and short single-cell decks were run at the corners, at the crossings and with the kit's mismatch models.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - With vcc ramped over 20 us or 100 us the bias cell settles in its start-up state (vbg 0.59 to 0.82 V, outputs 9 to 13 uA), and a plain operating point lands there too.
     - high
     - A start-up with no equilibrium while it is engaged, sized against a core current that the low state cannot reach.
     - The bias bench at tt, ss_hot and ff_cold in every signoff run, with 2 ns, 1 us, 10 us, 100 us and 1 ms ramps, an operating point guessed at either state and a transient from either state (rows bias_vbg_* and bias_ib_* of the project's configuration). Every case ends at the designed vbg and current. At ff devices, 100 C and 2.375 V a plain operating point still finds the core latched in saturation, which stands in the pending list.
   * - 13
     - The pump in hold, loaded by the real control pairs, leaks 26 to 48% of a tracking step at ss_hot, and mismatch adds 8% of a step at one sigma, so lock at ss_hot comes only after the step.
     - high
     - The leak is removed at its cause until the leak over the control range plus its 3-sigma offset stays under 10% of a tracking step.
     - The cp bench with two mixer control pairs and a third like them as load, at every corner and with 16 samples (rows cp_leak, cp_leak_mm), and the loop bench at every corner (row lock). Not fixed in the tree: the pump leaks 44, 78 and 32% of a step at tt, ss_hot and ff_cold. A redesign with PMOS current-source loads under common-mode feedback and a return of the control pairs' base current (commit c303e81) leaked 4.70, 6.95 and 3.46% (8.99% at mean plus 3 sigma) and locked the loop at every corner, but in the headroom deck's long hold its common mode stayed at 1.8 to 2.2 V and forward-biased the control pairs by up to 0.77 V (row npn_vbc), so it was taken out again. Both rows stand in the pending list.
   * - 14
     - The dcccp sensing pair turns its threshold mismatch into 4.0% of duty at one sigma, and its cross-coupled loads cancel the diodes exactly, so about half of all parts latch.
     - high
     - A sensing pair that the clock switches fully, and cross-coupled loads below the diodes.
     - The dcccp bench at every corner and the dcccp_offset bench with 8 samples (rows dcccp_offset and dcccp_offset_mm). The new integrator has an npn13G2 sensing pair and cross-coupled loads at 0.9 of the diodes, its own offset fell from 4.0% to 0.50% of duty at one sigma, and no sample latched. Mean plus 3 sigma is 1.66% against the 0.67% row, which stands in the pending list. The clockpath bench (rows duty, duty_mm) runs in every signoff run. Its mismatch samples are refused by its settling check, so duty_mm stands in the pending list.
   * - 15
     - The duty comparators of clkamp spread 17 mV at one sigma against 4.1 mV per % of duty, so the 6.5% threshold lands anywhere from 0 to 16%.
     - high
     - Gain ahead of every offset, level shifts that track their own current, more sensor signal, and the residual offset budgeted at 3 sigma before the threshold is set.
     - The clkamp bench with 8 samples at tt, and the clockpath bench (row duty_flag_clear), which runs in every signoff run and finds no flag in any nominal case. The new sensor has two gain stages ahead of every offset and 7.4 mV per % of duty. Its flags are right at 42, 45, 55 and 58% at every corner, at two crossings and in every sample, but mean plus or minus 3 sigma lies 1.0 to 1.2% from 6.5% against 1%, which stands in the pending list.
   * - 16
     - A vbg/rppd current through rhigh moves the 1.2 V comparator inputs of clkamp and dcccp out of range at the crossings (duty_hi stuck high with ss transistors, bcs passives and 100 C; no range flag with wcs passives at 0 C).
     - high
     - Level shifts whose drop tracks the current in them, and a dcccp window set as a fraction of the integrator's end.
     - The clkamp and dcccp benches run once at the crossing corners (ss transistors with bcs passives at 100 C, ff transistors with wcs passives at 0 C) through the crossing configuration, with the figures in the design notes. clkamp's level shift now tracks its own current and its flags are right there. dcccp's range flags compare a mirrored load current with a fraction of its bias and now assert at every crossing.
   * - 17
     - The qbd replica runs at a fifth of the mixers' current density, so at the release point the mixers still carry 0.71 to 0.77% weight (1.33% with mismatch), a 4.2 to 7 ps step at 1.6 GHz.
     - high
     - The replica at the mixers' current density, with thresholds set against the measured mixer curve.
     - The qbd bench at every corner, with the replica's tail at 405 uA against the mixers' 407 uA and its thresholds read on a mixer's own control pair (0.24% assert, 0.47 to 0.50% release, commit 70bacf3), and the quadrant bench in every CI (rows quad_step, quad_step_mm), which swaps through the real replica and FSM. The replica's collectors sit about 0.45 V below the mixers' at ss_hot (pending qbd-collector-level).
   * - 18
     - The qdiv latches, the XOR upper quad and pdrx put the full swing across a base-collector junction (0.293 to 0.3015 V against 0.3 V), with self-heating off in every whole-deck run.
     - high
     - Latch feedback and the XOR upper quad fed from a tap of the load or through followers, and self-heating on in every whole-deck run.
     - The headroom bench on the whole deck at every corner with self-heating on (row npn_vbc) and the table tests of its worst pick. qdiv, xor and pdrx now feed their latch and upper-quad bases from taps 65 to 100 mV below their loads, and their worst junctions fell to 0.19 to 0.25 V. Self-heating is on in every whole-deck run.
   * - 19
     - Lock needed six successive both-sign logic cycles and two one-sign cycles returned the gear to turbo, so a loop dithering slowly in the bend never flagged lock (patterns OBZB, OOOBZB) or kept returning to turbo (OOBZZB).
     - high
     - Lock on a count of sign reversals with no one-sign run longer than R, turbo only after a run longer than G, loss of lock after a run longer than L, with R, G and L from the model.
     - The logic bench (row logic_bench), with the class patterns OBZB, OOOBZB and OOBZZB and the 30-degree step at ss_hot parameters, and the loop bench at every corner. R, G and L are 6, 7 and 30, which cover the model's asks at ff_cold and at tt at 1.6 GHz. With the pump deck that reads the pump after it settles, tt at 2.4 GHz asks for G = 19 and ss_hot for up to 35, 119 and 165 because of the pump's leak, which stands in the pending list with finding 13.
   * - 20
     - crossings counted every toggle, so a run whose only swap came at start-up passed, and dither was taken where the curve is flat over 128 bus cycles.
     - high
     - crossings is the smaller of the swaps before and after the step, and dither is the worst of a run locked past a boundary and a run locked at mid-curve, each over at least 512 settled bus cycles.
     - The loop bench, where crossings is the smaller of the swaps made in the acquisition and those made after the step in the step run, and dither_pp_ps is the worst of the acquisition's last 512 bus cycles past the boundary and the mid-curve run's last 512, each in settled tracking, with table tests of both figures in both orders and of a step run that swaps before its step. The acquisition lasts 1550 bus cycles, 512 after the latest turbo exit seen at ss_hot, and dither is met at every corner (12.69, 11.38 and 12.68 ps in the clean-clone run of commit ee4b0e3 on a single boundary run; 10.25 ps past the boundary and 11.38 ps at mid-curve at ss_hot in the split runs of commit 0370733).
   * - 21
     - lol is unknown while reset is held and no clock has run.
     - medium
     - The loss is captured in a flop clocked by the fall of clk_ok and cleared by reset, the sticky bit lives on hclk, and the quadrant crosses as sel_i and sel_q.
     - The reset bench (row logic_reset), which holds rst_n low with no clk or hclk edge and checks every output from the first sample.
   * - 22
     - One whole-deck loop run takes 47 to 55 core-minutes and 2.4 to 3.4 GB, and the deck stops with a time-step collapse at 1.6 GHz and with lock at mid-curve.
     - high
     - A transistor loop run within 25 core-minutes a corner, a deck that runs to its end at either clock rate and any lock position, and runs that keep only the vectors they read.
     - The README's core-minutes table from the signoff run. The deck now runs through at both clock rates with self-heating on, because the step is capped at 6 ps, below the trapezoidal rule's singular step for a latch deciding from balance, and each run keeps only the vectors it reads (under 100 MB). Not met: a loop run takes 147 to 175 core-minutes a corner against 25, and `.ci/run` 92 minutes against 75 (clean-clone run of commit a17546f, with the boundary run split into an acquisition and a step run started in lock, which shortened the longest deck from 2650 to 1850 bus cycles). It stands in the pending list with four attempts and the reason in the note on the deck's run time.
   * - 23
     - Every cell schematic is a grid of devices joined by labels, and several sizing notes no longer match their devices.
     - medium
     - Each cell is drawn with wires as the circuit reads, with its sizing notes corrected, and each redrawn netlist is compared with the old one.
     - Not covered yet. The cells are not redrawn. It stands in the pending list.

Review of the changed logic
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - With G above 2, a 30-degree step back across a boundary at ss_hot makes a one-sign run of about G + 9 logic cycles, past a loss-of-lock count of 16.
     - high
     - L is 1.5 times that run counted with G at its chosen value, and G exceeds the run that follows a turbo exit.
     - The logic bench's step case with ss_hot parameters (longest one-sign run 17 against L = 30) and the model bench, which prints the R, G and L that each corner and rate need.
   * - 25
     - With lock within about 1 ps of a boundary at 1.6 GHz, the loop swaps every five logic cycles, so six reversals take 300 ns and lock comes near 600 ns.
     - high
     - Qualification is budgeted from the slowest reversal rate over lock position, and the lock-time sweep places lock at mid-curve, at 1, 10 and 20 degrees from a boundary and across every boundary.
     - The model bench (row lock_time), whose sweep places lock at mid-curve, at 1, 10 and 20 degrees from either boundary and every 0.25 degrees across both. Not met: the model gives 720 to 2000 ns. It also found a lock position where the swaps count as reversals and the flag rises half a period from lock. Both stand in the pending list.
   * - 26
     - A capture flop set by the fall of clk_ok either sets the sticky bit again after every write-1-to-clear or records no second stop.
     - medium
     - The capture flop toggles on each fall of clk_ok, and the sticky bit is set on every change of its synchronised value.
     - The logic bench's case with two clock stops and a write-1-to-clear between them.
   * - 27
     - After a clock stop the reversal count, run counters and gear are frozen, so lock reads 1 at the first clk edge after restart with the phase far off.
     - medium
     - A low clk_ok resets lock_detect and gear, asserted at once and released on clk.
     - The logic bench's restart case, in which lock stays low until six new reversals after the clock returns.
   * - 28
     - One 8-bit BISTCFG cannot hold a 64-cycle hold and a 16-cycle window, 4-bit R and G fields cap G at 15, and a binary LOCKCNT read across a carry can be torn.
     - medium
     - One register each for the BIST hold, the DCC window, R, G and L, every field wide enough for its default and the model's largest value, LOCKCNT in Gray code, and configuration crossed through a handshake.
     - The logic bench's cases that write and read every field at its default and largest value, read LOCKCNT while it counts, and make bad writes.

Review of the second landing
----------------------------

The landing at 6b28465 was read against the specification and the plan, and single-cell decks were run where a number decided a fault. The last four rows come from the review of the changed loop plan, and the final row from whole-deck runs made during that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - With lo held and every class pushing toward it in both quadrants, the loop swaps every 8 logic cycles and each swap yields one reversed class, so lock rises at logic cycle 53 with the phase never reversed inside a quadrant. The model shows a lock 0.25 degrees before a boundary with the flag raised 208 ps from lock, because the curves meet near 0.06% weight and swaps land deeper.
     - high
     - Every swap steps forward, with the control limit from a replica tap between the assert point and the meeting weight. A class that arrives with a swap is never a reversal, and a lock in the gap qualifies on one round trip.
     - The table test of the RTL against the model's logic (true gap ping-pong, fast and slow false ping-pong; the fast false ping-pong has the classes of a true gap lock and locks), the logic bench's cases ping_pong_true and ping_pong_false, the model bench's row false_locks (0 at every corner and both clock rates), and the quadrant bench, which signs every swap: with the mixer's idle slot leading every swap steps forward except one at ff_cold and two of the 8 samples at 1.6 GHz, by 0.025 to 0.140 ps (pending quad_step, quad_step_mm). The logic bench's plant is typed from bench model on that mixer, where the ping-pong cases pass.
   * - 30
     - Quadrant 0 plays ones with lo set, the swap happens and quadrant 3 plays zeros twice. The RTL counts 0, 1, 2 because the reversed class does not update the last sign, while the model counts one.
     - high
     - One rule set, implemented in both, with the last sign taken from every class.
     - The table test that plays the same class sequences through the model's logic and the RTL in Icarus and compares counts and flags edge by edge, including this sequence (one count) and two random streams of 800 cycles.
   * - 31
     - The step is 34.7 ps, so 20% is 6.9 ps, while the transistors dither by 10 to 13 ps peak to peak. A model with the exact mean fails, and so would two transistor runs that differ only in dither phase.
     - high
     - Both traces averaged over each logic cycle, and the figure is the largest of four gaps (averaged trace, time to half the step, time to settle within 15 ps, settled mean), with the swaps equal in number and order.
     - tests/test_modelbench.py (known answers of each gap, the largest picked in both orders, swaps that differ in number or order, a short or garbled trace, the wait at the boundary near half the step) and the loop bench (row model_step).
   * - 32
     - Quadrants 2 and 3 take the curves of quadrants 0 and 1, and starts lie only in quadrants 0 and 1, so two of the four physical boundaries are never modelled.
     - medium
     - Every quadrant fitted on its own from a block deck of the whole phase path, and starts in every quadrant.
     - The model bench fits each of the four quadrants on its own from a deck of qdiv, mixpair and outbuf, and starts runs in every quadrant (rows lock_time, false_locks). qdiv is still fed from a 50 ohm source rather than from clkamp.
   * - 33
     - In hold at +-250 mV the differential leak is 1.65 uA of base current, 1.47 uA from the loads and 0.27 uA of sink conductance at tt (42% of an 8 uA tracking step), and about 80% at ss_hot from base current alone.
     - high
     - Loads matched to within 1%, the base current returned, idle turbo tails steered to vcc, and the common mode held by the diode loads in every gear.
     - The cp bench (rows cp_leak, cp_leak_mm). The matched-load pump with a start-up and a hold clamp (commit 07c6655) meets both rows (5.44 to 6.46%, and 8.91% at 3 sigma), but it is not in the tree, because merged with the other cells it broke rows npn_vbc, dither and false_locks at ss_hot (doc/notes/cp-matched-load-pump-out.md). The pump in the tree misses both rows.
   * - 34
     - The headroom bench holds vc at 60 mV, but turbo drives vc to the control limit at every swap. At 300 mV the replica's control pair sees 0.41 V (tt), 0.45 V (ss_hot) and 0.40 V (ff_cold) of forward Vbc against 0.3 V.
     - high
     - The headroom bench takes the deck through every reachable state and prints the state and device of the worst, and the limit comes in with the replica's collectors raised to the mixers' level.
     - Not covered in the tree. The headroom bench over every reachable state, with the start-up on a 1 us ramp and a clock stop at each limit (commit 13d0ceb), fails both rows at every corner: the bias core while it is off in the ramp, the mixers in the ramp and dcc2 at its end (pending headroom-states). The dcccp range clamp and the raised replica collectors came out of it.
   * - 35
     - At 1.6 GHz and ss_hot, 5 logic cycles of reset hold, 4 of swap hold, 3 of class pipeline and 6 reversals need 21 logic cycles (420 ns) with one swap and 28 (560 ns) with two, before turbo travel at 4.2 mV/ns.
     - high
     - 2 cycles from reset to turbo, 3 cycles a swap with a replica lag of 10 ns or less, and turbo at 10 mV/ns or more at ss_hot.
     - The RTL cases reset_turbo and swap_i (turbo on the second edge after reset, the pump released on the third edge after a flag), the qbd bench's flag lag at 10 mV/ns (7.5, 7.3 and 6.3 ns), and the model bench (row lock_time, missed at ss_hot and at ff_cold at 2.4 GHz). The pump in the tree slews 1.7 to 4.4 mV a bus cycle in turbo.
   * - 36
     - At ff, 100 C and 2.375 V with bcs passives, the operating point finds the bias core latched at vbg 1.83 V and 38.7 uA, and a 2 us transient stays there.
     - medium
     - A guard that leaves no such equilibrium.
     - The bias bench's case that starts in the saturated state (rows bias_vbg_latched, bias_ib_latched) at every corner, and the same case at the crossing corners, where the old cell stays at 1.83 V at ff, 100 C and 2.375 V and the guarded cell returns to 1.1986 V (commit fa09265).
   * - 37
     - The output loop copies dcccp's own offset into the output duty, so 50.35% at tt plus 1.66% at 3 sigma is 52.0%. Both DCC loops settle in 25 to 28 ns, so they interact.
     - high
     - dcccp's load mismatch cut 2.5 times, and the two loops' bandwidths at least four times apart.
     - Not covered yet (pending dcccp_offset_mm, duty_mm).
   * - 38
     - The clock-path and quadrant benches were moved to a side configuration that CI never reads, so a clkamp change that moved duty to 53% would still land.
     - high
     - Both benches back in the signoff configuration, made short by presets.
     - The quadrant bench runs in every CI again. The clock-path bench does not (pending duty, duty_mm, duty_flag_clear).
   * - 39
     - CI took 89 to 105 minutes with the loop at 147 to 175 core-minutes a corner, and the benches still to come bring the total to 1,600 to 2,200 core-minutes against 960 in 120 minutes on 8 cores.
     - high
     - The plan's run-time budget, every deck within 25 core-minutes, presets, and the two-run form where a corner still cannot fit.
     - Not covered yet (pending run-time).
   * - 40
     - The loop bench's time limit of 150 minutes is above CI's 120, so a slow run is killed before the pending list or the test log is printed.
     - medium
     - signoff under a 105-minute time-out, every bench's limit below it, and the test log printed when the tests end.
     - Not covered yet. signoff runs without its own time-out.
   * - 41
     - The step case runs R and G at their defaults, model_settings compares the RTL's defaults with typed copies, the class-pattern cases bound lock only from above, bist_duty_42 sets the duty flags itself, and no case plays the boundary ping-pong.
     - medium
     - Each case asserts its claim, with R, G and L at their largest, lower bounds on lock, the duty flag from the plant's duty, and a true and a false ping-pong.
     - The logic bench (row logic_bench, 20 cases), whose step case runs R, G and L at 35, 119 and 165, whose class-pattern cases check lock exactly at the LOCKCFG-th reversal, and whose duty flags come from the plant's duty.
   * - 42
     - The npn_vbc figures called largest come from a state the loop leaves, the cp_leak reason said the redesign's common mode stayed high while it was still falling, and the run-time, loop-1g6 and duty reasons and the README misstated limits and run times.
     - medium
     - Each reason says what was run and what it showed.
     - The npn_vbc figures in the README now name the state they are judged in, and the cp_leak and lock_time reasons say what was run. The run-time, loop-1g6 and duty reasons and the README's CI limit are not corrected yet.
   * - 43
     - From the 0.25% assert point to the 0.06% meeting weight is 1.43 VT, and the pumps drawn so far limit at 289 to 326 mV, beyond the meeting weight. With the replica asserting at 0.125% the window is 17 mV at 0 C, and the replica's 3-sigma offset takes 14 mV of it.
     - high
     - The limit from a tap of the replica a fixed fraction of VT past its own assert point, and where the replica-to-mixer offset leaves no margin, a lower idle-slot feedthrough so that the curves meet at a smaller weight.
     - The window bench (run by hand from benches/long.toml) finds that the curves no longer meet down to 13.2 VT, now that the mixer's idle slot leads: the window is at least 6.35 to 6.62 VT at the corners and 5.80 VT on all 8 samples at tt (commit 6ef215c). The quadrant bench then steps forward at the limit everywhere but at ff_cold and in 2 of 8 samples at 1.6 GHz (pending quad_step, quad_step_mm).
   * - 44
     - Wherever a swap steps backward, the trap at the next boundary plays the same class sequence as a true lock in the gap, so lock rises after four swaps, and two round trips at 1.6 GHz, ss_hot and a 45% input take 25.5 logic cycles (510 ns).
     - high
     - One round trip qualifies, which is safe only with every swap shown to step forward.
     - The round-trip rule in lock_detect with the RTL case round_trip and the table test. The rule is safe only with every swap shown to step forward, which the quadrant bench does not show yet.
   * - 45
     - The plan's table added to 707 core-minutes against 600, and measured costs put the floor near 820 core-minutes, 103 minutes on 8 cores.
     - high
     - The budget sized from measured costs, CI within 100 minutes aiming at 75, signoff's time-out at 105, and presets in every deck that does not measure acquisition.
     - Not covered yet (pending run-time).
   * - 46
     - Of a 512-cycle transistor run in the two-run form, 220 to 350 cycles pass before tracking, leaving 5 to 9 logic cycles in lock and no 512-cycle dither window.
     - medium
     - The start-up plus ten logic cycles in lock, and dither from two transistor runs of 512 settled bus cycles each.
     - Not covered yet. The loop runs whole on transistors at every corner.
   * - 47
     - A low clk_ok holds the pump, and a limit that acts through the pump current does nothing in hold, so at the 10% leak budget a 5 us stop carries vc from 225 mV to 440 to 565 mV.
     - medium
     - The limit clamps in hold too.
     - Not covered in the tree. The pump in the tree does not clamp in hold (pending hold-clamp). The matched-load pump of commit 07c6655 clamps in hold (a scratch run with the leak budget stopped at 345 mV), and the reachable-state headroom bench on it let the leak carry vc to 473 to 480 mV over its 10 us stop, so the clamp is not yet shown there.
   * - 48
     - Locked at mid-curve at tt and 2.4 GHz, the whole deck's pdrx flips from early to late at +9 ps of skew and back at -3 ps, and the pump follows within one bus cycle, so the 12 ps of detector memory, not the loop's latency, makes the 9.4 to 12.7 ps of dither. Alone on its bench, crept at 0.15 ps a bus cycle, pdrx flips at +0.03 ps and -11.5 ps.
     - high
     - The receiver's latch erased in every track phase, hysteresis under 1 ps at every corner, and the measured hysteresis in the model.
     - The pdrx bench, which ramps the skew up and then down at 0.1 ps a bus cycle (row pdrx_hysteresis: 0.575, 0.485 and 0.60 ps at tt, ss_hot and ff_cold, commit 9c273eb), the model's detector deck with the same ramp, and the loop bench (row dither: 2.83, 1.82 and 5.12 ps at tt, ss_hot and ff_cold in the CI run of commit 3096145, against 12.69, 11.38 and 12.68 ps before).
