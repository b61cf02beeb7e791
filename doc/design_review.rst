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
     - Not covered yet. The clkamp bench prints the sensor's flags at 42, 45, 55 and 58% (schematic, tt). The clockpath bench (rows duty, duty_mm, duty_flag_clear) and the bist bench (row bist_dcc_flag) are not built.
   * - 2
     - ckin fed both the clock amplifier and the detector, so a phase step on it reached the detector one path delay later and was never seen. Lock sat at a corner-dependent place, so a 60-degree start crossed a quadrant boundary only by chance.
     - high
     - The detector samples a separate reference input, ckref, from its own source. The loop bench places lock 15 degrees past the quadrant 0/1 boundary from the curve it measures at the corner, starts 60 degrees before lock on the other side, and steps ckref back 30 degrees across the same boundary.
     - The loop bench (rows lock_tt, lock, crossing_tt, crossing, dither). Two swaps are made at every corner, and lock is held through the step at tt and ff_cold but not at ss_hot, where the lock flag rises only after the step. Row model_step is not covered yet, because the model is not built.
   * - 3
     - A 30-degree step takes 6 to 48 one-sign logic cycles near a quadrant end, so a loss-of-lock count of 4 fires on the loop's own step.
     - high
     - In tracking, two one-sign cycles return the gear to turbo and the lock flag is kept. Loss of lock needs 16 one-sign cycles by default.
     - The loop bench (row lock: lock held through the step) and the RTL unit tests of gear and lock_detect. The logic-bench case with ss_hot model parameters is not built.
   * - 4
     - Both ends of a quadrant lie in the bend of the control pair, a swap takes 4 to 5 logic cycles, and a 45% input may need two swaps, so the lock time came to 560 to 720 ns against 500 ns.
     - high
     - Turbo slews at least 3 mV of vc per bus cycle at 1.6 GHz, a swap holds the pump for 4 logic cycles, two swaps are allowed, and the budget is 420 ns.
     - Not covered yet. The model bench (row lock_time, swept over start phase, direction and 45, 50 and 55% inputs) is not built.
   * - 5
     - A bus clock that stops leaves lock set, the pump runs vc to a rail, the registers on the logic clock cannot be read, and the BIST waits forever.
     - medium
     - cml2cmos on I gives clk_ok from an activity detector that needs no clock. Its fall holds the pump and clears lock at once and sets lol. The register port runs on the host clock, and the BIST has a time limit.
     - Partly. The cml2cmos bench shows clk_ok falling and returning, and the RTL unit tests clear lock and hold the pump when clk_ok falls. The logic-bench case with a 2 us stop, the register read on hclk and the BIST time-out are not built.
   * - 6
     - 250 core-minutes of benches exceed CI's time on a two-core machine, and a BIST from reset is longer than signoff's run limit.
     - high
     - A whole signoff run must stay within 200 core-minutes and a transistor run within 8 minutes. Whole-deck benches are capped in bus cycles, and the BIST bench starts from preset lock.
     - The table of core-minutes per bench in the README, from the CI run. The budget is not met: a whole-deck loop run takes close to an hour of one core. The BIST bench is not built.
   * - 7
     - hv PMOS diode loads put vc near 1.2 V in turbo, which leaves no headroom for a follower to the control pairs or for their tail.
     - medium
     - vc drives the control pairs directly with a common mode of at least 1.25 V in both gears, and turbo must not move it. pol is applied ahead of the pump. No npn13G2 sees more than 1.3 V from collector to emitter or 0.3 V of forward base-collector voltage.
     - The headroom bench (rows npn_vce, npn_vbc) on the whole deck at every corner, and the cp bench's common mode in both gears and in hold. npn_vce is met at every corner (1.245 V at most). npn_vbc is met at tt and ss_hot and missed by 1.5 mV at ff_cold.
   * - 8
     - Hysteresis of three times the dither lets a swap happen at 2.4 to 4.6% of weight after a step back, a 7 to 13 ps phase step against the 5 ps row.
     - medium
     - The boundary detector's hysteresis is set in control voltage and lies wholly beyond the 0.5% point (assert below 0.25%, release above 0.5%).
     - The qbd bench prints its assert and release points as weights (schematic, tt). The quadrant bench (rows quad_step, quad_step_mm), which ramps vc over a boundary and reverses inside the band, is not built.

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
     - Not covered yet. A whole-deck run at tt takes close to an hour, so the mid-curve run was not added. It stands in the pending list.
   * - 10
     - If the wanted phase lies inside the small step between two quadrants, each swap reverses the detector's sign, so the FSM swaps back and forth, the gear stays in turbo and lock is never flagged.
     - medium
     - gear and lock_detect count the first cycle after a swap as a cycle with both signs when its sign is the reverse of the one that started the swap.
     - The RTL unit test of the swap reversal. The model sweep of the lock position across every boundary is not built.
   * - 11
     - The loop and quadrant benches cross only the quadrant 0/1 boundary, so an open lo net or a lo comparator that trips at 3% weight passes every row.
     - medium
     - The quadrant bench must turn through all four boundaries in both directions through the analog top's connections, report the largest step and fail when a swap is missing.
     - Not covered yet. The mixpair bench prints the step at all four boundaries with static selects (schematic, tt). The quadrant bench is not built.
