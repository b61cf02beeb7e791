# Clock-path bench start and run time

The clock-path bench runs the bias cell, clkamp, both dcccp, qdiv, mixpair, outbuf and the ckout load on transistors, with npn13G2 self-heating on. A case costs 2.4 to 3.3 core-minutes on the shared machine (62.2 ns at 2.4 GHz, 65.5 ns at 1.6 GHz), and its duty is read only after a settling check. Three of the fifteen short runs in the note on the clock-path corner runs went over 3 core-minutes: at tt with a 55% input at 1.6 GHz (3.15), and at ff_cold with a 45% input at 2.4 GHz (3.31) and a 55% input at 1.6 GHz (3.10).

## How a case runs

The supplies ramp in 2 ns as in the whole-deck benches, and the run starts from zero with `uic`. The clock comes from the behavioural trapezoid of the whole-deck benches (40 ps edges through 50 ohm, no breakpoints), and the deck integrates with trap under the shared 6 ps step cap and KLU.

Until 35 ns (`HOLD_NS`) the bench holds both integrators near their settled state and charges the bias gate lines:

- A current of 5 mS times the error holds dcc_p - dcc_n, and the same on the inner pair (pp, pn), at the preset of the corner and case. Another holds their common mode below vcc where it settles at that corner (0.988 and 0.995 V at tt for the first and second loop).
- Each mirror gate line ib0 to ib8 is charged up to the level where it settles at that corner, and never pulled down.

Every hold fades to exactly zero over 0.5 ns, so after 35.5 ns the cells run on their own. The loops then run for 50 ns (`SETTLE_NS`, 20 ns before the bench entered the signoff configuration), and the duty is read over the last 16 cycles (`WINDOW_CYCLES`). The bench fails if the dcccp cell no longer has the inner nodes that the hold drives.

## Settling check

The bench refuses a case unless both loops have settled. It takes the change of output duty, and of each integrator, between the two halves of the window, and scales it by 30 ns over the spacing of the halves. That is the part of the step still to come, and it must stay below 0.1% of duty, 10 mV of dcc1 and 2.5 mV of dcc2.

The 30 ns is the slowest mode seen. In the long runs at ss_hot, dcc1 decayed by 0.88 to 0.90 every 3 ns (25 to 28 ns), and in run L7 below the output duty settled at 24 ns at its slowest. The integrator limits are each worth about 0.1% of output duty. At ff_cold and 2.4 GHz, two runs that ended 5 mV of dcc1 and 4.2 mV of dcc2 apart read 0.165% apart, and at ss_hot dcc1 moved 4.7 mV while the output duty stayed between 50.39 and 50.43%, because the second loop takes up most of a change in the first. The integrator limits are needed because the loops overshoot. A run at ff_cold passed through the top of its duty overshoot inside the window, and its duty alone looked settled while dcc2 still had 3.7 mV to go.

## Why the start needs help

Three things set the start-up time, and none of them can be changed from the bench without a hold:

- A preset given by `.ic` does not survive the start. Under the supply ramp the pump tails carry no current for the first 20 to 30 ns, while the diode loads lift the common mode, and dcc1 fell from -140 mV to -32 mV (run L2). An `.ic` on a MOS gate node does not hold either. The PSP gate charge starts from zero under `uic`, so ib2 read 0.07 V at the first time point against an `.ic` of 0.85 V (run L3).
- The qdiv and mixer mirror gate lines carry about 2 pF each, and one 20 uA bias output charges each of them. Without help ib2 reached 0.75 V at 60 ns, and the divider, which starts from exact balance, began to divide at 56 to 62 ns.
- A step through the i_p wire capacitance (0.2 V behind 15 fF, at 30, 36 and 42 ns) did not start the divider earlier, because its latches have no regenerative gain until ib2 is up (run L5). With the gate lines charged the divider divides from 5 ns on, so no kick is used.

Starting with the supplies already at their values, as the bench did with self-heating off, now stops with a time-step collapse (see the note on the clock-path start with self-heating).

The bias core starts at about 32 ns at ss_hot after the ramp, so the hold cannot end much earlier than 35 ns.

## Levers, measured

Hand runs through `signoff sim` at tt with a 45% input at 2.4 GHz, schematic, self-heating on, on the deck as it stood between commits b183fc6 and 89c8ddf (L8 is the deck of 89c8ddf). The machine was shared with other simulations, so CPU times carry a few percent of noise.

| Run | Deck | Length | CPU | Result |
|---|---|---|---|---|
| L0 | bench of b183fc6: supplies at their values, pwl clock, gear, `.ic` presets | stopped at 16.0 ns | 65 s | NaN temperature, time-step collapse in the receiver load |
| L1 | supplies at their values, behavioural clock, trap | stopped at 11.8 ns | 49 s | time-step collapse in the bias core (xbias.xq2) |
| L2 | 2 ns supply ramp, behavioural clock, trap, `.ic` presets | 73 ns | 169 s | duty 49.31%, range_flag 1, not settled (2.8% drift over the window) |
| L3 | supplies at their values, `.ic` on the bias core and gate lines | 60 ns | 155 s | the gate-line `.ic` did not hold, divider started at 56 ns |
| L4 | supplies at their values, integrators held | stopped at 11.8 ns | 49 s | time-step collapse in the bias core |
| L5 | L2 with integrators held to 50 ns, divider kicks | 72 ns | 162 s | divider started at 61 ns, duty 49.01%, 0.9% drift |
| L6 | L5 with gate lines charged below their level, held to 35 ns | 61.7 ns | 172 s | divider up by 5 ns, duty 49.46%, 0.10% drift (dcc2 preset 35 mV off) |
| L7 | L6 run long | 140 ns | 393 s | settled: duty 50.11%, dcc1 -136.2 mV, dcc2 +16.0 mV |
| L8 | L6 with the common-mode hold, gate lines at their tt levels, presets from L7 | 62.2 ns | 173.8 s | duty 50.106%, 0.010% still to come, range_flag 0 |

Each lever was kept only where it helped. The behavioural clock and trap came from the whole-deck benches, where they had already been measured. The supply ramp made the start possible at all, and it cost nothing, because the deck ran at 2.3 s per ns (L2) against 2.6 s per ns with the supplies at their values (L3). Charging the gate lines moved the divider's start from about 60 ns to 5 ns (L6 against L5). The common-mode hold took out the drift of the integrator common mode, which had still moved 140 mV after the release in L7. A window of 16 cycles in place of 32 saved 6.7 ns at 2.4 GHz and 10 ns at 1.6 GHz.

The bench as a whole (L8) takes 62.2 ns at 2.4 GHz against 133.3 ns for the bench of b183fc6 (65.5 ns against 140 ns at 1.6 GHz), 35.5 ns of it held. At 2.3 to 3.2 s of CPU a nanosecond that is 2.4 to 3.3 core-minutes a case, with ss_hot the fastest corner and ff_cold the slowest.

## Presets

The bench works in about 3 core-minutes only where the preset is within a few millivolts of where the case settles, because the loops settle with 17 to 28 ns time constants and 20 ns is all the run allows. The presets of every corner and case come from the runs in the note on the clock-path corner runs, several of which settled for 50 or 80 ns (`CLOCKPATH_SETTLE_NS`). The gate lines and the integrator common mode must also start where they settle at that corner. With the tt gate-line levels at ss_hot, a run with a 55% input at 2.4 GHz moved 6 mV of dcc1 away from a preset taken from its own long run and was refused. With the ss_hot levels it read 50.490% against 50.484% for the long run.

When a cell changes, the presets and levels must be found again with long runs. A case whose preset is off is refused by the check, so a stale preset shows up as a failed run and never as a wrong figure.

A mismatch sample settles where its own offsets put it, which may be tens of millivolts from the nominal preset, so it is likely to need a longer settle than the bench gives. No mismatch sample was run, so this is not shown either way.
