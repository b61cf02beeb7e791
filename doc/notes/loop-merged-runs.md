# Loop bench on the merged cells

The loop bench was run on the merged tree (commit 18f2c3d: new bias start-up, dcccp, clkamp sensor, qbd replica, taps in qdiv, xor and pdrx, the reversal-based lock and gear with R, G and L at 6, 7 and 30, and the boundary run ending at bus cycle 2500), through `signoff sim --out build/signoff/loop.CORNER signoff/cowmix.toml loop --corner CORNER`, schematic, 2.4 GHz, self-heating on. The three corners ran side by side with other simulations on the machine.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| swaps before, after the step | 1, 1 | 1, 1 | 1, 1 |
| lock_ns | 402.5 | 466.2 | 347.7 |
| dither, boundary run (ps) | 10.94 | none | 9.51 |
| dither, mid-curve run (ps) | 12.64 | none | 12.87 |
| power_mw | 30.34 | 26.18 | 35.62 |
| CPU of the curve, boundary and mid-curve runs (s) | 487, 4505, 1845 | 450, 4212, 1705 | 556, 5121, 2129 |

At ss_hot the boundary run left turbo at bus cycle 983, so the 512 cycles before the step at 1400 are not all in tracking, and the mid-curve run, started at vc = -25 mV, swapped once at cycle 631 and left turbo at cycle 983 of 1000. Neither gives a dither figure, so row dither has no figure at ss_hot. The step at ss_hot was followed by turbo at cycle 1783, a swap at 1975 and tracking from 2359.

The dither at tt rose from 3.93 ps (commit f28481b, before the cell changes) to 12.64 ps. The cause has not been traced.
