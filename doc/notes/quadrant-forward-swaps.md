# quadrant: swaps at the control limit step forward

With the mixer's idle-slot feedthrough made to lead (see the note on it), the two quadrants' curves no longer meet at 2.4 GHz, and the swaps that the quadrant bench makes at the pump's control limit step forward in every case but one, a swap at ff_cold and 1.6 GHz that steps back by 0.025 ps. The replica's collector network was changed in the same tree (see the note on the qbd dump), which moved its assert point by less than 0.002%.

Every figure below is from the schematics at commit 6ced5ba. Core-minutes are the "Transient analysis time" of run.log, with two runs side by side and the machine's load average at 5 to 7 on its 8 cores.

## Window bench

`signoff sim -j 1 --samples 0 benches/long.toml window --corner CORNER`, with eight levels out to 13.2 VT. Every level steps forward at both boundaries, so the window is the lower bound from the deepest level, which lies past the pump's limit (298 to 302 mV) at every corner.

| Corner | qbd assert, vc and weight | Step at the three deepest levels, hi / lo (ps) | Deepest level | Window (lower bound) | Core-minutes |
|---|---|---|---|---|---|
| tt | 172.5 mV, 0.229% | 1.05, 0.91, 1.05 / 0.86, 1.13, 0.84 | 339.8 mV | 167.3 mV, 6.47 VT | 1.97 |
| ss_hot | 216.3 mV, 0.229% | 1.65, 1.30, 1.57 / 1.23, 1.71, 1.22 | 420.4 mV | 204.1 mV, 6.35 VT | 2.18 |
| ff_cold | 154.2 mV, 0.232% | 0.60, 0.59, 0.58 / 0.59, 0.58, 0.58 | 310.0 mV | 155.8 mV, 6.62 VT | 2.25 |

The step falls with the idle weight as before down to about 0.03% and then stays at a forward floor of 0.6 ps (ff_cold), 0.8 to 1.1 ps (tt) and 1.2 to 1.7 ps (ss_hot), where it was -0.4 to -1.2 ps. The alternation of 0.1 to 0.2 ps between levels at tt and ss_hot is the fit's noise on 10 periods a side.

The 8 samples at tt (`signoff sim -j 2 --samples 8 benches/long.toml window --corner tt`, commit 6ef215c) give the same picture. No sample's curves meet above the deepest level at either boundary, and row window_mm is met with a lower bound of 5.80 VT (sample 7). The replica's assert point moves by up to 17 mV with mismatch, and the deepest level, 340 mV, lies past the pump's limit (291 to 323 mV on the same samples in the quadrant bench).

| Sample | qbd assert, hi / lo (mV) | Smallest step at the three deepest levels (ps) | Window, lower bound (mV) | Window (VT) | Core-minutes |
|---|---|---|---|---|---|
| 1 | 168.3 / 183.9 | 0.88 | 155.9 | 6.03 | 2.16 |
| 2 | 160.1 / 189.2 | 0.76 | 150.7 | 5.83 | 1.87 |
| 3 | 172.3 / 173.1 | 0.89 | 166.8 | 6.45 | 1.91 |
| 4 | 172.4 / 170.9 | 0.48 | 167.5 | 6.48 | 1.91 |
| 5 | 168.6 / 176.1 | 1.03 | 163.7 | 6.33 | 1.87 |
| 6 | 175.6 / 168.7 | 0.74 | 164.2 | 6.35 | 2.82 |
| 7 | 189.9 / 159.0 | 0.70 | 149.9 | 5.80 | 2.31 |
| 8 | 179.7 / 158.8 | 1.12 | 160.1 | 6.19 | 2.17 |

The first run of these samples, on commit 6ced5ba, lost samples 3 and 8 to a singular fit, because the rise and fall edges of J there lay either side of half a period from a toggle, and rounding gave both the same parity. Commit 6ef215c takes the parity from the edge count. Rerunning the post step of every quadrant and window run above with that change gave the same figures, and the rerun of the samples gave the table above.

## Quadrant bench

`signoff sim -j 2 --samples 0 signoff/cowmix.toml quadrant --corner CORNER`, both clock rates side by side. Swaps 0 and 2 toggle sel_i at hi, and swaps 1 and 3 toggle sel_q at lo. The signed step is positive forward.

| Corner | fclk | Signed steps, swaps 0 to 3 (ps) | vc at the swaps (mV) | step_ps | Core-minutes |
|---|---|---|---|---|---|
| tt | 1.6 GHz | 0.785, 1.179, 1.032, 0.902 | 298.0 | 1.18 | 2.45 |
| tt | 2.4 GHz | 0.612, 1.832, 0.740, 1.875 | 298.0 | 1.87 | 2.51 |
| ss_hot | 1.6 GHz | 0.899, 1.077, 1.183, 1.404 | 301.6 | 1.40 | 2.46 |
| ss_hot | 2.4 GHz | 1.528, 2.297, 1.350, 2.140 | 300.7 to 301.3 | 2.30 | 2.50 |
| ff_cold | 1.6 GHz | -0.025, 0.755, 0.240, 1.037 | 302.4 | not printed | 2.13 |
| ff_cold | 2.4 GHz | 0.710, 1.090, 0.287, 1.290 | 302.4 | 1.29 | 2.32 |

Row quad_step is met in five of the six cases and missed at ff_cold and 1.6 GHz, where swap 0 steps back by 0.025 ps. The lead is weakest there, because a capacitive feedthrough falls with the clock rate and ff_cold has the smallest junction capacitance. A probe of the mixer alone at ff_cold with 0.8 GHz inputs (the deck of the feedthrough note, netlists of commits 2934562 and 19431f9) gave a lead of +0.18 ps at hi and +0.17 ps at lo, against -0.12 ps at both before, so the sel_i swaps at ff_cold and 1.6 GHz sit within about 0.2 ps of zero, against about 0.1 ps of fit noise. Except at tt and ss_hot at 1.6 GHz, the sel_q swaps step 0.4 to 1.3 ps further forward than the sel_i swaps, although the window bench finds the same floor at both boundaries. That difference therefore comes from the quadrant bench's swap sequence or its clock restarts, which were not traced.

The lead cannot simply be made larger. The largest step at the limit is already 2.3 ps at ss_hot and 2.4 GHz, and a swap at the release point adds 2 w times the quadrant to that, about 2.1 ps at 0.5%, so a larger lead would take a release-point swap past the 5 ps row.

## Mismatch samples

`signoff sim -j 2 --samples 8 signoff/cowmix.toml quadrant --corner tt`, at commit 6ced5ba. At 2.4 GHz every swap of every sample steps forward, by 0.26 to 2.12 ps, and row quad_step_mm is met with 2.12 ps. At 1.6 GHz samples 2 and 5 each step back at swap 2 (sel_i at hi), by 0.140 and 0.051 ps, so the row is missed there. The pump's limit spreads from 291 to 323 mV with mismatch.

| Sample | Signed steps at 2.4 GHz, swaps 0 to 3 (ps) | Limit (mV) | Core-minutes |
|---|---|---|---|
| 1 | 0.757, 1.147, 0.746, 2.119 | 318.7 | 2.71 |
| 2 | 0.907, 1.466, 0.881, 1.538 | 292.2 | 2.43 |
| 3 | 0.771, 1.746, 0.434, 1.610 | 306.0 | 2.59 |
| 4 | 0.624, 2.054, 0.869, 1.219 | 291.6 | 2.69 |
| 5 | 0.792, 1.811, 0.842, 1.391 | 297.2 | 2.90 |
| 6 | 0.487, 1.813, 0.263, 1.743 | 322.9 | 2.73 |
| 7 | 0.649, 2.037, 1.061, 1.548 | 290.7 | 2.42 |
| 8 | 0.629, 1.882, 0.948, 1.903 | 322.2 | 2.26 |

| Sample | Signed steps at 1.6 GHz, swaps 0 to 3 (ps) | Limit (mV) | Core-minutes |
|---|---|---|---|
| 1 | 0.272, 1.173, 1.111, 1.235 | 318.6 | 2.41 |
| 2 | 0.695, 1.053, -0.140, 1.169 | 292.1 | 2.32 |
| 3 | 0.285, 1.578, 0.500, 1.010 | 306.0 | 2.41 |
| 4 | 1.216, 1.332, 0.332, 0.796 | 291.6 | 2.43 |
| 5 | 0.535, 0.697, -0.051, 1.754 | 297.1 | 2.42 |
| 6 | 0.732, 1.337, 0.670, 1.046 | 322.9 | 2.45 |
| 7 | 0.284, 1.048, 0.658, 1.298 | 290.6 | 2.33 |
| 8 | 0.635, 1.023, 0.539, 0.693 | 322.0 | 2.50 |

Over the 16 sel_i swaps of the samples, the step is 0.73 ps with a spread of 0.21 ps at one sigma at 2.4 GHz, and 0.52 ps with 0.36 ps at 1.6 GHz. The sel_q swaps give 1.69 and 0.29 ps, and 1.14 and 0.29 ps. So the pump's limit at about 300 mV lands every swap forward with 3.5 sigma of margin at 2.4 GHz for the sel_i swaps and 5.8 sigma for the sel_q swaps, but with only 1.4 sigma for the sel_i swaps at 1.6 GHz. The mixer's own mismatch accounts for about 0.05 ps of that spread (the feedthrough note), so most of the 0.36 ps comes from elsewhere in the swap, as the unmatched runs at 1.6 GHz before this change already spread from -0.68 to +1.20 ps.

The phase of the output's rising edges alternates by 1 to 10 ps between edges from J's rise and J's fall, and that alternation settles after each clock restart and changes at a swap. A fit with separate alternation terms before and after the swap, tried on the same tables by hand, moved the sel_i steps at 1.6 GHz by under 0.02 ps (sample 2 from -0.140 to -0.124 ps) and the sel_i steps at 2.4 GHz down by 0.05 to 0.17 ps, so the fit's model does not explain the backward swaps, and the bench's fit was left as it is.

Before the replica's network was changed, samples 1 to 4 at 2.4 GHz on commit 19431f9 stepped forward at every swap, by 0.55 to 1.95 ps, and cost 2.05 to 2.42 core-minutes each.
