# Clock-path bench start and run time

The clock-path bench runs the bias cell, clkamp, both dcccp, qdiv, mixpair, outbuf and the ckout load on transistors, with npn13G2 self-heating on. A case now costs about 2.9 core-minutes at 2.4 GHz against the 3 asked of it, and its duty is read only after a settling check.

## How a case runs

The supplies ramp in 2 ns as in the whole-deck benches, and the run starts from zero with `uic`. The clock comes from the behavioural trapezoid of the whole-deck benches (40 ps edges through 50 ohm, no breakpoints), and the deck integrates with trap under the shared 6 ps step cap and KLU.

Until 35 ns (`HOLD_NS`) the bench holds both integrators near their settled state and charges the bias gate lines:

- A current of 5 mS times the error holds dcc_p - dcc_n, and the same on the inner pair (pp, pn), at the preset of the corner and case, and holds their common mode 0.988 V (first loop) and 0.995 V (second loop) below vcc, where it settles at tt.
- Each mirror gate line ib0 to ib8 is charged up to the level where it settles at tt, and never pulled down.

Every hold fades to exactly zero over 0.5 ns, so after 35.5 ns the cells run on their own. The loops then run for 20 ns (`SETTLE_NS`), and the duty is read over the last 16 cycles (`WINDOW_CYCLES`).

The bench fails unless both loops have settled. It takes the change of output duty between the two halves of the window, scales it by the slowest time constant of the loops over the spacing of the halves, and refuses the case if the duty still to come exceeds 0.1%. The time constant is set at 30 ns. The slowest mode seen is dcc1's at ss_hot, which decayed by 0.88 to 0.90 every 3 ns (25 to 28 ns) in the long runs, and the output duty settled faster than that in every run (24 ns at its slowest in run L7 below). The bench also prints each integrator's level over the window (dcc1_mv, dcc2_mv) and its change from the first half to the second (dcc1_change_mv, dcc2_change_mv).

A drift of dcc1 reaches the output only through the second loop, which takes up most of it. In the long run at ss_hot with a 45% input, dcc1 moved 4.7 mV from 80 ns to the end while the output duty stayed between 50.39 and 50.43%, so the check is made on the output duty and the integrator changes are printed for the record.

## Why the start needs help

Three things set the start-up time, and none of them can be changed from the bench without a hold:

- A preset given by `.ic` does not survive the start. Under the supply ramp, the pump tails carry no current for the first 20 to 30 ns while the diode loads lift the common mode, and dcc1 fell from -140 mV to -32 mV (run L2). An `.ic` on a MOS gate node does not hold either. The PSP gate charge starts from zero under `uic`, so ib2 read 0.07 V at the first time point against an `.ic` of 0.85 V (run L3).
- The qdiv and mixer mirror gate lines carry about 2 pF each, and one 20 uA bias output charges them. Without help ib2 reached 0.75 V at 60 ns, and the divider, which starts from exact balance, began to divide at 56 to 62 ns.
- A step through the i_p wire capacitance (0.2 V behind 15 fF, at 30, 36 and 42 ns) did not start the divider earlier, because its latches have no regenerative gain until ib2 is up (run L5). With the gate lines charged the divider divides from 5 ns on, so no kick is used.

Starting with the supplies already at their values, as the bench did with self-heating off, now stops with a time-step collapse. See the note on the clock-path start with self-heating.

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
| L8 | L6 with the common-mode hold, gate lines at their tt levels, presets from L7 | 62.2 ns | 173.8 s | duty 50.106%, 0.007% still to come, range_flag 0 |

Each lever was kept only where it helped. The behavioural clock and trap came from the whole-deck benches, where they had already been measured. The supply ramp made the start possible at all, and it cost nothing, because the deck ran at 2.3 s per ns (L2) against 2.6 s per ns with the supplies at their values (L3). Charging the gate lines moved the divider's start from about 60 ns to 5 ns (L6 against L5). The common-mode hold took out the drift of the integrator common mode, which had still moved 140 mV after the release in L7. A window of 16 cycles in place of 32 saved 6.7 ns at 2.4 GHz and 10 ns at 1.6 GHz. Its two halves of 8 cycles each still gave the same duty to 0.005% in L7 and L8.

In L7 the second loop settled with a time constant of about 17 ns (dcc2 came 17.6, 9.8, 4.9 and 2.0 mV from its end value at 60, 70, 80 and 90 ns), while the first loop hardly moved, because its preset was right. The first loop's slow mode shows in the long runs at ss_hot (25 to 28 ns). A preset that is more than a few millivolts from where a case settles therefore needs more than the 20 ns of settling, and the bench then refuses the case.

## Mismatch samples

A mismatch sample settles where its own offsets put it, up to a few tens of millivolts from the nominal preset. At a time constant of 17 ns it then needs more than 20 ns to settle, and the check refuses it. See the note on the clock-path corner runs for what was run.
