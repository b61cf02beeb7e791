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
