# Run time of the whole-deck loop

Each lever below was measured on a short run before it was kept. The short runs are the loop deck of `cowmix/loop.py` (commit 3bd19ed, schematic, tt, 2.4 GHz, npn13G2 self-heating on, KLU unless stated) over its first 60 ns (144 bus cycles) with ckref fixed 300 ps after ckin and vc preset to 10 mV. The three ran side by side on the shared machine, so their CPU times compare with each other and not with the CI machine.

| Run | Clock sources | Options | Time points | Newton iterations | CPU time | Matrix load |
|---|---|---|---|---|---|---|
| L1 | pwl | trap, KLU | 10686 (74 a cycle) | 36989 (3.46 a point) | 261.5 s | 238.8 s |
| L2 | behavioural trapezoid | trap, KLU | 7239 (50 a cycle) | 26970 (3.73 a point) | 190.5 s | 170.7 s |
| L3 | behavioural trapezoid | trap, KLU, abstol=1e-9, vntol=1e-5 | 7239 | 24931 (3.44 a point) | 175.7 s | 160.1 s |

A pwl clock has four corners a cycle, and ngspice stops the step at each corner and restarts it at a tenth, so ckin and ckref together added 24 time points to every bus cycle. The behavioural trapezoid draws the same 40 ps edges through the same 50 ohm without breakpoints, and it saved 27% (L2 against L1). In a stand-alone check (50 ohm into 10 fF) its edges crossed within 0.4 ps of the ideal trapezoid, and a 30-degree shift moved exactly one edge. KLU had already been measured at 19% less time than the default solver on the first landing's deck and is kept for every transient deck. The looser abstol and vntol of L3 saved 8% and were not kept, because they would need their own check against the pump's leak and the dither, which was not made.

Self-heating on costs 16% (measured on the first landing's deck). The 6 ps step cap that stops the latch collapse (see the note on the latch time step) costs 21% at 2.4 GHz: the mixer-curve deck took 481.9 s for 90 ns (15052 time points, 53032 iterations) against 381.0 s for 86 ns at the 8.3 ps cap before it collapsed (10406 time points, 40739 iterations). At 1.6 GHz the cap doubles the time points (9193 against 4059 over 55 and 50 ns) but the iterations a point fall from 3.9 to 3.2.

The mixer curve now steps through 8 levels of vc a quadrant (was 11) and dwells 6 bus cycles on each (was 7), so it takes 96 bus cycles after its 80 ns power-up (was 154). Each run saves only the vectors it reads, and an ngspice process of the whole deck peaked at 45 to 51 MB of resident memory (was 2.4 to 3.4 GB).

## Whole bench at tt

The bench at tt and 2.4 GHz (commit f28481b, schematic, self-heating on, 6 ps cap, two loop decks side by side) took 418.3 s of CPU for the mixer curve (47 MB peak), 3954.2 s for the boundary run (2250 bus cycles, 97 MB) and 1479.5 s for the mid-curve run (920 bus cycles, 67 MB), 97.5 core-minutes in all and 81 minutes of wall time, against the 25 core-minutes of the budget and the 47 to 55 of the first landing. It printed locked 1, crossings 1 (one swap before the step and one after), dither_pp_ps 3.93 (boundary run 1.80, mid-curve run 3.93), power_mw 28.24 and lock_ns 407.5. The step cap and self-heating cost more than KLU and the breakpoint-free clocks saved, and the mid-curve run adds a quarter.

The bench is not within budget. What is left to try: a start that does not wait 48 ns for the divider (see the note on the divider's start), which would save about 120 bus cycles in every run, and a shorter mid-curve run once that start is fixed.

## Attempts on the budget

| Attempt | Change | Loop core-minutes (tt, ss_hot, ff_cold) | Run |
|---|---|---|---|
| 1 | breakpoint-free clock sources, KLU, only the vectors read, a shorter curve deck | 97.5 at tt | commit f28481b, by hand |
| 2 | signoff with five jobs, so each loop deck keeps a core (shortens the wall time, not the core-minutes) | 116, 110, 132 | `.ci/run` of commit ee4b0e3 |
| 3 | redrawn pump, step at bus cycle 1550 so the ss_hot dither window lies in tracking | 142, 130, 156 | `.ci/run` of commit 0aa962a |
| 4 | boundary run split into an acquisition (1550 bus cycles) and a step run started in lock (1850), clock-path bench out of CI, command benches and tests at nice 10 | 156, 147, 175; `.ci/run` 92 minutes | `.ci/run` of commit a17546f |

The whole deck runs at 1.7 to 2.3 s of CPU a bus cycle at 2.4 GHz (boundary runs of the third attempt), with 50 steps a bus cycle as the floor and the 6 ps cap of the latch note above it. The dither row needs 512 bus cycles of settled tracking in each of two runs, and each run first spends 340 to 470 bus cycles reaching tracking after the supply ramp, so each run needs about 950 bus cycles before its window ends, 1900 in all, which at 1.8 s a bus cycle is about 57 core-minutes before the step response and the curve are counted. With the step response, which the logic's gear timing sets at 790 to 905 bus cycles from the step to the end of turbo, and the mixer curve, no run length fits 25 core-minutes at this simulation speed. A shorter bench needs fewer points a bus cycle (a latch that does not make the trapezoidal Jacobian singular near 9 ps) or a faster gear, and neither is done.

The critical path of `.ci/run` was the ff_cold loop: its mixer curve, then its boundary run of 2650 bus cycles, about 118 minutes of one core. The boundary run is now split at the step into an acquisition of 1550 bus cycles and a step run of 1850 that starts in lock in quadrant 1, from a logic wrapper that loads the quadrant, lock and the tracking gear ([loop-split-runs.md](loop-split-runs.md)). That adds about 750 bus cycles a corner, the step run's approach to the step, but takes 800 off the longest deck.

Attempt 4 shortened the wall time and not the core-minutes. The longest deck fell from 2650 to 1850 bus cycles, and the whole run from more than 120 minutes (commit a052ca3, with the clock-path bench in CI) to 92, but a corner now simulates about 4400 bus cycles of whole deck against 3650, and the nine loop decks that run side by side for the first 45 minutes leave each about 0.9 of a core and raise the CPU time a bus cycle from about 1.7 s, with the bench run alone, to 1.9 to 2.2 s. A further lever, not taken: run signoff itself at nice 10 and let the loop take its priority back, so that the deck benches, which signoff starts at the normal priority, no longer share the first 45 minutes with the loop decks.

## The detector without memory

In the clean-clone CI run of commit 3096145 the same three decks, with the same lengths in bus cycles, took 59, 55 and 65 core-minutes at tt, ss_hot and ff_cold (curve, block decks and the three runs), against 156, 147 and 175 in the run of commit a17546f. The acquisition took 1045 to 1215 s of CPU, the step run 1230 to 1458 s and the mid-curve run 664 to 797 s, so every deck is now within 25 core-minutes, and `.ci/run` took 39 minutes. The change between the two runs that touches every deck is pdrx, whose latch is now erased in every track phase (see the note on pdrx's hysteresis), together with the new lock rules and the trimmed replica. The loop now dithers by 0.5 to 5.1 ps instead of 9 to 13 ps. The time points per bus cycle were not compared between the two runs, so the cause of the speed-up is not shown; the likely one is that the latches no longer regenerate from a held state every cycle, which cost the step-size control its shortest steps.
