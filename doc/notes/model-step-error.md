# Model against the transistors on the step

The loop bench now fits the model on its block benches at the same corner while the two loop decks run, and prints model_error_pct by `modelbench.step_error_pct`: the largest gap between the transistors' and the model's output skew, one value a bus cycle from the step to the end of the boundary run, over the 30-degree step. The model starts from the boundary run's state over the logic cycle before the step (mean vc and mean skew, quadrant, gear and lock flag).

Before the bench ran it, the comparison was made offline on the boundary-run tables of commit 18f2c3d (schematic, 2.4 GHz, self-heating on) with the parameters that bench `model` fitted in the signoff run of commit d7072c5 (schematic block benches, the same cells for every block in the loop). It gave 45.9% at tt, 35.1% at ss_hot and 56.0% at ff_cold against 20%, so row model_step is unmet.

| Bus cycles after the step | 0 | 200 | 350 | 700 | 900 |
|---|---|---|---|---|---|
| tt, transistors (ps) | 39.2 | 22.6 | 19.0 | 15.2 | 2.6 |
| tt, model (ps) | 41.0 | 15.4 | 11.8 | 0.3 | 0.8 |
| ff_cold, transistors (ps) | 42.2 | 20.9 | 18.5 | 3.8 (cycle 700), 18.1 (cycle 650) | 6.4 |
| ff_cold, model (ps) | 37.2 | 13.0 | 11.5 | 2.5 (cycle 700), 4.4 (cycle 650) | 0.4 |

Both make one swap at nearly the same bus cycle and return to turbo within 10 bus cycles of each other, so the model has the right form. Three gaps remain, and each alone is near the limit:

- In tracking, the transistors creep back 7 ps (20% of the step) less than the model by cycle 350, so the model's tracking step is too large or its leak too small at the creep's vc.
- The last turbo approach to the new lock comes 30 to 50 bus cycles later on transistors. At the turbo slew that is up to 15 ps (43% of the step at tt).
- In tracking the transistors dither by 10 to 13 ps peak to peak and the model by about 1 ps, so the settled tail alone differs by up to 6 ps.

The pump's leak and the tracking step in the model come from the cp block bench with control-pair loads, which does not see the pump's common mode in the closed loop. The next step is to fit the tracking creep from the loop's own curve deck, where vc and its common mode are those of the closed loop.

In the clean-clone CI run of commit ee4b0e3 (schematic, 2.4 GHz, the curve deck that waits for the clock path and the full vc preset), the loop bench printed 50.6% at tt, 68.0% at ss_hot and 59.9% at ff_cold. The model was fitted on the block benches of that run at each corner.

## With the redrawn pump

The runs in this section use the redesigned pump of commit c303e81, which was later taken out of the tree because it failed the headroom row in a long hold (see the note on the redrawn pump in the loop). The pump that returns its base current leaks about 3% of a step at 200 mV instead of 10 to 55%, and the model's pump deck now reads it after it settles. On the tables of the clean-clone run of commit 0aa962a (schematic, 2.4 GHz), with the model fitted on commit b31c632 at each corner, the error is 47.6% at tt, 35.4% at ss_hot and 55.7% at ff_cold. The run itself printed 49.5, 41.5 and 57.0% with the earlier pump deck.

The model now has the form of the transistor response at every corner. At ss_hot it returns to turbo 351 bus cycles after the step against 361, swaps at 511 against 519 and leaves turbo at 895 against 905. Three gaps remain.

- While the loop waits at the boundary and during the swap hold, the transistor skew sits 3.2 ps (ss_hot) to 3.8 ps (tt) above the model's. The model places ckref from its own curve at the vc before the step, so the two curves agree there and differ by that much at the quadrant's end. The mixer curve of the block bench is not the curve of the whole path, which adds qdiv, the XOR and the output buffer.
- After the swap hold the transistor vc starts to move 12 to 15 bus cycles later than the model's, which at the turbo slew is 5 to 8 ps at the moment the loop crosses the curve's steep part.
- In tracking the transistors dither by 10 to 13 ps peak to peak and the model by about 1 ps.

The largest gaps (12.3 ps at ss_hot, 16.5 ps at tt) fall in the last turbo approach, where the first two add. A fit of the curve to the loop's own curve deck and a hold release measured with the logic's own drive on the pump would address the first two; neither has been tried.

## Attempts on the row

| Attempt | What changed | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 1 | model fitted by bench model on commit d7072c5, offline on the tables of commit 18f2c3d | 45.9% | 35.1% | 56.0% |
| 2 | loop bench's own fit, curve deck after the clock path's start, full vc preset (CI run of commit ee4b0e3) | 50.6% | 68.0% | 59.9% |
| 3 | redesigned pump (not in the tree now), pump deck read after it settles (tables of commit 0aa962a, fit of commit b31c632) | 47.6% | 35.4% | 55.7% |

With the step now taken in a run started in lock (doc/notes/loop-split-runs.md), the clean-clone CI of commit a17546f printed 60.8% (tt), 78.7% (ss_hot) and 61.9% (ff_cold). At ss_hot the step run's gear had returned to turbo 5 bus cycles before the step while it slewed from its preset, so the model starts from a turbo state there; with the step in tracking (first version of the step run, commit 0370733) it was 53.4%. The best figures remain those of the single boundary run: 50.6% at tt (commit ee4b0e3), 44.3% at ss_hot (commit 1c310c2) and 59.9% at ff_cold (commit ee4b0e3).

## Averaged over each logic cycle

model_error_pct now follows the definition of the architecture's verification section. Both skew traces are averaged over each logic cycle of 32 bus cycles from the step, and the figure is the largest of four gaps: the largest gap of the averaged traces, the difference of the times to come within half the step, the difference of the times to settle within 15 ps (both against the transistors' times), and the gap of the settled means, the last three in percent of the step or of the transistors' time. A settled mean is the mean of the last quarter of an averaged trace. The swaps must match in number and order, or the figure is not printed. The bench prints the four gaps on its log.

The first version timed each trace against its own settled mean. On the step-run tables of the CI run of commit d0c478b (schematic, 2.4 GHz), recomputed offline with the loop bench's own fit from the block benches of that run, it gave 8.8% at tt and 31.6% at ff_cold. At ff_cold the whole 31.6% was the time to half the step. The step run locks 15 degrees past the boundary and steps 30 degrees back, so the loop waits at the boundary for its swap at very nearly half the step (19.0 ps on transistors, 18.0 ps in the model, against 17.4 ps). The model's plateau, measured against its own settled mean 0.3 ps higher, counted as inside half the step, and its crossing moved by the whole wait of six logic cycles. Both traces are now timed against the transistors' settled mean, so a shift of the model's mean is judged once, by the mean gap. On the same tables that gives 8.8% at tt (trace 8.8, half 0, settle 0, mean 7.8%) and 9.6% at ff_cold (trace 9.6, half 0, settle 5.0, mean 0.6%). The ss_hot run of that CI stopped before its tables were written (doc/notes/loop-spiceinit-race.md), so ss_hot has no figure on this definition yet.

In the CI run of commit c8f59cd (schematic, the mixer whose idle slot leads) the bench printed 8.53% at tt (trace 8.5, half 0, settle 0, mean 7.7%), 54.7% at ss_hot (trace 54.7, half 38.9, settle 33.3, mean 18.1%) and 9.78% at ff_cold (trace 9.8, half 0, settle 5.0, mean 0.7%). Row model_step is met at tt and ff_cold and missed at ss_hot. At ss_hot the step run's gear has returned to turbo before the step, as noted above for commit a17546f, because the pump in the tree leaks about 80% of a step at 200 mV and the settled one-sign runs outgrow G. The model starts from that turbo state and reaches the new lock sooner than the transistors. A pump that meets the leak row removes the cause.
