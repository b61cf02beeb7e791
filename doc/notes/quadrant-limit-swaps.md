# quadrant: swaps at the control limit step backward

The quadrant bench now makes every swap with vc at the pump's control limit, where turbo swaps land, and signs each step so that forward is the direction of travel. On the schematics the pump limits at 298 to 312 mV, where the idle slot's weight is 0.016% or less, well below the 0.18 to 0.31% at which the window bench finds the two quadrants' curves meet (see the note on the curves meeting at the assert point). So most swaps step backward, and the bench prints no step_ps in any case. Rows quad_step and quad_step_mm are missed by a missing figure, not by the size of a step, which stays under 1 ps.

Each case was run alone on the schematics, `signoff sim -j 1 --samples 0 signoff/cowmix.toml quadrant --corner CORNER --at fclk_ghz=F`, on commit 70bacf3. Core-minutes are the "Transient analysis time" of run.log, with the machine's load average at 4.5 to 5.7 on its 8 cores.

| Corner | fclk | Signed steps, swaps 0 to 3 (ps) | vc at the swaps (mV) | Backward | Core-minutes |
|---|---|---|---|---|---|
| tt | 2.4 GHz | -0.280, -0.811, -0.537, -0.834 | 298, -298, 298, -298 | 4 | 1.90 (113.9 s, 765 ns) |
| tt | 1.6 GHz | 0.029, -0.760, -0.075, -0.817 | 298, -298, 298, -298 | 3 | 1.92 (115.3 s, 1112 ns) |
| ss_hot | 2.4 GHz | -0.471, -0.987, -0.525, -0.733 | 301, -301, 301, -301 | 4 | 2.18 (130.5 s, 765 ns) |
| ss_hot | 1.6 GHz | -0.0003, -0.497, -0.014, -0.750 | 302, -302, 302, -302 | 4 | 2.00 (120.0 s, 1112 ns) |
| ff_cold | 2.4 GHz | -0.107, -0.734, -0.488, -0.477 | 302, -302, 302, -302 | 4 | 2.19 (131.5 s, 765 ns) |
| ff_cold | 1.6 GHz | 0.333, -0.373, 0.061, -0.335 | 302, -302, 302, -302 | 2 | 1.90 (114.2 s, 1112 ns) |

Swaps 0 and 2 toggle sel_i at hi, and swaps 1 and 3 toggle sel_q at lo. At 2.4 GHz every swap steps backward, by 0.1 to 1.0 ps. At 1.6 GHz the sel_q swaps still step backward by 0.33 to 0.82 ps, while the sel_i swaps lie between -0.08 and +0.33 ps. The idle slot's feedthrough thus differs between the slots and grows with the clock rate, as capacitive feedthrough would. The steps at 2.4 GHz agree with the floor that the window bench finds below 0.1% of weight (-0.4 ps at ff_cold, -0.5 to -0.8 ps at tt and -0.7 to -1.2 ps at ss_hot). Two independent ways of finding the forward sign (J against I in this bench, and the step at the largest weight in the window bench) give the same sign.

## Mismatch samples

The 8 samples of row quad_step_mm at tt were run at each clock rate with `signoff sim -j 2 --samples 8 signoff/cowmix.toml quadrant --corner tt --at fclk_ghz=F` on commit 70bacf3. Every sample steps backward at one or more of its swaps, so none prints step_ps. At 2.4 GHz three or four swaps of every sample step backward, by up to 1.01 ps. At 1.6 GHz one to three do, by up to 0.68 ps, and the largest forward step is 1.20 ps. The limit spreads from 284 to 313 mV with mismatch. Each sample cost 1.75 to 2.21 core-minutes with two runs side by side.

| Sample | Signed steps at 2.4 GHz, swaps 0 to 3 (ps) | Core-minutes |
|---|---|---|
| 1 | -0.438, -0.319, 0.111, -0.651 | 2.08 |
| 2 | -0.402, -0.888, -0.656, -0.623 | 2.19 |
| 3 | -0.112, -0.637, -0.375, -0.767 | 2.21 |
| 4 | -0.566, -0.350, -0.265, -0.883 | 2.18 |
| 5 | -0.276, -0.618, -0.549, -0.394 | 2.07 |
| 6 | -0.608, -0.936, -0.434, -0.540 | 1.75 |
| 7 | -0.395, -0.711, -0.304, -0.773 | 1.80 |
| 8 | -0.397, -1.006, -0.176, -0.570 | 1.98 |

| Sample | Signed steps at 1.6 GHz, swaps 0 to 3 (ps) | Core-minutes |
|---|---|---|
| 1 | -0.077, -0.333, 0.272, -0.369 | 1.84 |
| 2 | 0.581, -0.201, 0.015, 0.050 | 1.92 |
| 3 | 0.071, -0.628, 1.200, -0.184 | 1.89 |
| 4 | -0.675, -0.276, 0.408, -0.372 | 1.90 |
| 5 | -0.001, -0.219, 0.323, -0.040 | 1.85 |
| 6 | -0.459, -0.464, 0.219, -0.351 | 2.13 |
| 7 | 0.728, -0.073, -0.274, -0.401 | 2.13 |
| 8 | -0.039, -0.529, 0.330, -0.119 | 2.16 |

## Bench failures on the way

The first form of the bench preset vc before every swap through a 200 ohm switch. When the switch closed on a vc 470 mV away from its target, the current through it doubled mixer A's control-pair current for a moment, and ngspice stopped with a time step too small in that pair at 148 ns (tt, 2.4 GHz). Later boundaries are now reached by a turbo crossing of the whole quadrant with the clock stopped, and the preset is used once, while the reset is held.

At ss_hot and 1.6 GHz the run stopped at 0.33 ns, inside the 2 ns supply ramp, with a time step too small in qdiv, although the same deck ran by hand. The supplies now ramp over 20 ns. At ss_hot and 2.4 GHz the first swap came with vc still rising at 3.9 mV/ns, because the bias cell and the pump come up only after about 60 ns and vc sagged from its preset meanwhile. The reset now holds the preset until 70 ns and the first travel lasts 120 logic cycles. The limit is also soft, since vc overshoots to about 311 mV and falls back by about 0.4 mV/ns, which is why the bench allows 0.5 mV/ns before a swap.
