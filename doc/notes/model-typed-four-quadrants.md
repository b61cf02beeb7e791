# Model: the typed plants with four quadrants step backward at every swap

The logic bench runs the RTL around `model.Plant` on the typed parameters (`model.TYPED`). These were the schematic fits of commit 5889022, in which quadrants 2 and 3 copied the curves of 0 and 1 (finding 32 of the design review), the detector had no hysteresis, and the flag lagged by 21 to 25 ns. On that plant ss_hot stepped forward at the 0/1 boundary, so the ping-pong cases ran there and all 20 cases passed.

## What the typed plants hold now

Every figure except the detector hysteresis is what bench `model` wrote into its parameters.json at 2.4 GHz in the clean-clone CI run of commit d0c478b (schematic). Each of the four quadrants is fitted on its own, with the residuals at the levels of the curve deck, and the release lag of the flag is kept apart from the assert lag. The cells in that run are those of commit 3096145, and the run printed the same lock_ns at every corner and rate as the CI run of 3096145. Bench `model` run again at each corner on commit 5fb8230 (`signoff sim -j 1`, schematic, about 9 minutes a corner for both rates) wrote parameters.json files identical to those of the CI run, apart from the source line, at both rates. The hysteresis is the pdrx bench's (commit 9c273eb, schematic), 0.575, 0.485 and 0.60 ps at tt, ss_hot and ff_cold. The model bench's own detector deck, which ramps the skew by 0.3 ps a bus cycle instead of 0.1 ps, read 0.30, 0.60 and 0.60 ps in the same run.

| Figure (2.4 GHz) | tt | ss_hot | ff_cold |
|---|---|---|---|
| hi assert, release (mV) | 171.9, 151.4 | 217.0, 193.5 | 152.8, 133.9 |
| flag lag, assert and release (ns) | 7.27, 4.71 | 7.57, 5.72 | 6.24, 3.90 |
| control limit (mV) | 295.5 | 288.0 | 304.5 |
| vc where quadrants 0 and 1 meet (mV) | about 170 | about 205 | about 159 |
| step at the control limit, boundaries 0/1, 1/2, 2/3, 3/0 (ps) | -0.64, -0.60, -0.63, -0.89 | -0.86, -0.80, -0.85, -1.03 | -0.39, -0.37, -0.39, -0.54 |

The meeting point and the steps are read from the typed curves. They agree with the quadrant bench, which finds the curves meeting at the replica's assert point (see the note on the quadrant curves meeting at the assert point) and backward steps at the control limit (see the note on swaps at the limit). The curve deck has no level between 0.22 and 0.3 V, so the model's step at the limit is interpolated there, and it is backward at all four boundaries where the quadrant bench at tt gave -0.96, +0.09, -0.87 and +0.02 ps (CI run of commit 3096145).

## Logic bench on the new plants

`python3 -m cowmix.entry logic` and `signoff sim signoff/cowmix.toml logic` on this change give failures = 2. The 18 cases that do not depend on the direction of a swap pass, among them step_across_boundary with R, G and L at 51, 119 and 165 (one swap, longest one-sign run 96, final error 0.26 ps). Both ping-pong cases fail:

| Case | What it shows |
|---|---|
| ping_pong_true | The plant steps backward at the 0/1 boundary (181.018 to 180.273 bus degrees), so there is no gap. With ckref's rising edge inside the overlap, the loop locks by reversals before any swap, 0.02 ps from ckref, and not on a round trip. |
| ping_pong_false | With ckref's falling edge inside the overlap, the loop swaps twice at the 0/1 boundary and the round trip qualifies a false lock 207.6 ps from ckref, which it keeps. |

The fault lies in the plant, not in the logic. The model's own logic, run with `model.simulate` from the same start (0.98 of the control limit in quadrant 0, 200 logic cycles), raises the flag on logic edge 12 at 208.0 ps from ckref at tt and 207.9 ps at ss_hot, just as the RTL does. With the rising edge in the overlap it locks 0.1 and 0.2 ps from ckref. At ff_cold neither start locks within the 200 cycles. A backward swap replays the class sequence of a lock in a gap exactly, so no rule of the logic can tell them apart. A logic that gave up the round trip would leave a true lock in a gap never qualified, so no change to the logic is proposed. The cure is the one the architecture gives in its Quadrants section: a control limit between the assert point and the meeting point, with the idle slot's feedthrough lowered until that window exists. Both cases stay in the bench and must pass once the typed plants are refitted on cells whose swaps step forward.

## Model sweep on the typed plants

`modelbench.evaluate` by hand on the typed parameters, with the default R, G and L of 6, 7 and 30. The 1.6 GHz runs use the 2.4 GHz curves, because the typed plants hold one rate.

| Corner | R, G, L needed, 1.6 / 2.4 GHz | lock_ns, 1.6 / 2.4 GHz | dither_pp_ps, 1.6 / 2.4 GHz | false locks |
|---|---|---|---|---|
| tt | 9, 13, 27 / 17, 18, 38 | 620 / 1093 | 5.76 / 2.88 | 0 |
| ss_hot | 18, 42, 72 / 51, 105, 153 | 2000 / 2000 (some runs never lock) | 3.62 / 1.88 | 0 |
| ff_cold | 8, 12, 24 / 9, 29, 38 | 640 / 2000 (some runs never lock) | 7.93 / 3.86 | 0 |

At tt and 2.4 GHz the bench in CI, with its own 0.30 ps of hysteresis, asked for R 6 and locked every run within 507 ns. With the pdrx bench's 0.575 ps it asks for R 17 and takes 1093 ns, so the detector's hysteresis is worth nearly a factor of two in the run limits at tt. The sweep finds no false lock. Its runs start inside a quadrant and in turbo, and none of them reproduces the case's start at the control limit beside the step that holds ckref's falling edge. Why the sweep's runs escape the trap was not examined.
