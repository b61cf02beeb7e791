# quadrant: one run costs more than 3 core-minutes

The quadrant bench must turn vc through a whole quadrant between boundaries, about 380 mV at tt and 470 mV at ss_hot, and the pump moves it at 5.5 mV/ns in turbo and about 0.15 to 0.7 mV/ns in tracking. The deck (bias, qdiv, mixpair, outbuf, cp, qbd and the FSM) costs 10 to 16 ms of one core a time point. Most of a run is spent in the measuring windows, where the step is capped at a 32nd of the bus period through break points, and a window needs about 40 bus periods at a boundary's assert point and 30 inside the band. Core-minutes below are the "Transient analysis time" that ngspice prints at the end of run.log. Every run was on the schematics without mismatch.

## Earlier changes

These changes brought a run at 2.4 GHz and tt from close to an hour to about 7 minutes of one core:

| Change | Effect |
|---|---|
| the bus clock runs only in windows around the swaps, gated on a falling edge | slow vc travel costs no clock edges |
| the bus and logic clocks are digital (d_osc and d_fdiv), so a stopped clock sets no break point | steps grow while vc travels |
| `xtrtol=7` | keeps the analog truncation tolerance beside the bridges |
| the step cap is a fifth of the bus period between windows, and a gated clock at 16 times the bus rate caps it at a 32nd inside them | fine steps only where edges are measured |
| the logic clock runs at half the bus rate | the FSM's waits take 2 bus cycles a logic cycle, not 32 |

## Levers tried on the swap sequence and the time step

The reference runs are ss_hot and ff_cold at 2.4 GHz on commit d7072c5 (1143.06 s for 3.110 us simulated, and 831.75 s for 1.274 us). The runs q1 to q3 were made on uncommitted changes on top of commit b183fc6 (same circuit as d7072c5), and q2 and q3 ran while the machine's load average was 8 to 9 on its 8 cores, so their CPU seconds a point are high against q1.

| Run | Corner, fclk | What changed against the reference | Result | Kept |
|---|---|---|---|---|
| q1 | ff_cold, 2.4 GHz | a triangle code model in place of the 16-times clock caps the step through temporary break points, which ngspice does not follow with a tenfold cut; nominal cap a 50th of the bus period | 849.98 s, 212287 iterations, 53485 time points (37.6k in the windows, 117 a bus period), 1.281 us; every swap found, but the figures moved by up to 1.55 ps (swap 7 gave -1.153 ps against 0.393 ps) | no |
| short | ss_hot, 2.4 GHz, first 40 to 150 ns | step cap of 1 ns between windows | time step too small at 0.94 ns in the supply ramp, with and without KLU; with the old cap until the reset, too small at 103.96 ns in qbd where hi asserts in turbo | no |
| q2 | ss_hot, 2.4 GHz | KLU, a behavioural bus clock gated while low, the triangle cap and the turbo approach to each boundary | time step too small at 1326.58 ns in qbd as hi released; 506.60 s for 20716 points | no (KLU) |
| q3 | ss_hot, 2.4 GHz | as q2 without KLU, triangle cap 6 ps | time step too small at 810.25 ns in qdiv, at the first clock edges of the third window; 735.85 s for 19667 points | no |

The triangle model skips its peak whenever the truncation error allows a longer step, so its cap is a whole period, not half of one. q1 thus ran with steps up to 16.7 ps, and its fit residuals were 0.2 to 0.5 ps rms an edge against 0.1 to 0.2 ps with the 16-times clock on an earlier tt run at 1.6 GHz. The swap figures therefore depend on the step at the level of 1 ps, which is well inside the 5 ps limit but is why the finer cap is kept.

The changes that were kept act on the simulated time and the length of the windows, and leave the time step alone:

| Change | Effect |
|---|---|
| vc goes back to the release point in turbo, not tracking, and forward again in turbo for half that time | each boundary is reached from inside the band; at tt the old approach spent about 220 ns a boundary in tracking (135 ns back and 86 ns forward at 1.6 GHz), and at ss_hot the new one lands 11 mV below the assert point and tracks for 80 ns |
| the flag ahead arms only once it has been seen released | at ss_hot the first boundary is no longer approached in tracking from vc near zero, which cost 1.2 us of simulated time (see the note on the start flags) |
| the clock stops 4 logic cycles after the last swap of a window instead of 6 | 4 of about 45 bus periods a window; the fit still has 10 periods after the swap |

Run q4 (ss_hot, 2.4 GHz, commit 2cd1b86) measured these three together: 980.51 s (16.3 core-minutes, 200953 iterations, 67424 time points) for 1.476 us, against 1143.06 s for 3.110 us on commit d7072c5. The windows took 43.3k of the time points (about 150 a bus period), and the 1.2 us of travel between them at a fifth of the bus period took the other 24k. At 14.5 ms a point (load average 9), 3 core-minutes allows about 12k time points, less than a third of what the windows alone take with the cap kept, so the budget is not met. The six corner cases on the same commit took 10.7 to 16.3 core-minutes (see the corner-runs note).

What is left to try is a step cap that avoids the tenfold cut and is still as fine as the 16-times clock, for example the triangle at twice its rate, checked against the qdiv restart that stopped q3. It would at best halve the window points at 1.6 GHz, which still leaves a run above 3 core-minutes.

## Swaps at the control limit

The bench now makes one swap at each boundary, with vc at the pump's control limit, and reaches each boundary in turbo with the clock stopped (see the note on swaps at the control limit). A case simulates 0.76 to 1.11 us and costs 1.9 to 2.2 core-minutes (113 to 132 s of "Transient analysis time" on commit 70bacf3, load average 4.5 to 5.7), within 3 core-minutes at both clock rates. The clocked windows are about 30 bus periods each, four a run, against twelve windows of 30 to 40 periods before. With 6 corner cases and 16 mismatch samples a signoff run spends about 46 core-minutes on this bench.
