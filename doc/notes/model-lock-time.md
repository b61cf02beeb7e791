# Model: lock time over the sweep

The model misses the lock-time row (at most 500 ns from any initial phase) at every corner. The figures below are from bench `model` on commit 4ea8b8a (schematic block benches, R = 20, G = 21, L = 45, LOCKCFG = 6), worst over 40 start phases a period, 45, 50 and 55% inputs and every lock position of the sweep.

| Corner | 1.6 GHz | 2.4 GHz |
|---|---|---|
| tt | 1420 ns, lock on the lo boundary | 2000 ns (false lock, see model-false-lock-at-boundary); slowest true lock 547 ns |
| ss_hot | 1460 ns, lock 0.25 degrees across lo | 1040 ns, lock on the lo boundary |
| ff_cold | 720 ns, lock 1 degree past lo, 45% input | 2000 ns (false lock); slowest true lock 520 ns |

Three causes stand apart. Lock on a boundary qualifies at one reversal a swap, about 8 logic cycles each (model-boundary-lock-qualify). A 45 or 55% input with a start near the detector's other sign change needs two swaps, which alone takes 547 to 780 ns away from any boundary (tt 740 ns and ss_hot 780 ns at 1.6 GHz). Even with a 50% input and lock away from the boundaries, the slowest start takes 540 ns at tt and 580 ns at ss_hot at 1.6 GHz (387 and 427 ns at 2.4 GHz), against the architecture's budget of 420 ns. Of that, 100 ns is the pump held for five logic cycles after reset. At ff_cold the same case takes 520 ns at 1.6 GHz and 373 ns at 2.4 GHz.

Attempts so far, each a model run of the whole sweep:

1. Defaults R = 6, G = 7, L = 30 (commit a4d3210 and earlier, before the hold delay was modelled): tt 1420 and 2000 ns, ss_hot 1460 and 1040 ns, ff_cold 700 and 2000 ns at 1.6 and 2.4 GHz.
2. Defaults R = 20, G = 21, L = 45 from the model (commit 5889022): the same figures as the table, but ff_cold 700 ns at 1.6 GHz.
3. The same defaults with the pump's hold delay applied from the first bus cycle (commit 4ea8b8a): the table above.

The row needs changes outside the model: a lock qualification that copes with a boundary lock and with swaps that reverse the detector, less reset hold, and a faster release of hold in cp.

## Four quadrants, the detector's memory and the swap restart

Bench `model` on commit 1bdcb7d fits every quadrant on its own from the phase path's deck, starts the sweep at 40 phases spread over all four quadrants, places lock across all four boundaries, and takes pdrx's hysteresis and the pump's restart after a swap hold from their decks (schematic block benches, R = 6, G = 7, L = 30, the logic in the tree with 5 logic cycles of reset hold and 4 of swap hold). The row is missed at every corner and rate. Figures are 1.6 / 2.4 GHz.

| Corner | lock_ns | Slowest run that locked (ns) | false_locks | R, G, L needed | Hysteresis (ps) | dither_pp_ps |
|---|---|---|---|---|---|---|
| tt | 2000 / 2000 | 760 / 600 | 0 / 0 | 32, 33, 47 / 50, 51, 66 | 11.1 / 11.1 | 16.7 / 13.4 |
| ss_hot | 2000 / 2000 | 820 / 2000 | 0 / 0 | 99, 100, 126 / 155, 156, 173 | 11.4 / 10.5 | 15.2 / 11.9 |
| ff_cold | 2000 / 2000 | 1800 / 533 | 0 / 0 | 21, 22, 33 / 35, 36, 45 | 10.5 / 10.8 | 19.4 / 14.0 |

In every case some runs never raise the flag, because pdrx's 10.5 to 11.4 ps of hysteresis makes one-sign runs of 14 to 103 logic cycles in settled tracking, against R = 6 (model-detector-hysteresis). The new starts in quadrants 2 and 3 set the slowest true locks: at tt and ff_cold, 2.4 GHz, the slowest is lock 10 degrees past the 0/1 boundary from a start in quadrant 3 just before the 3/0 boundary with a 45% input, which needs both swaps.

Further attempts, each a model run of the whole sweep on the parameters that the runs above fitted (their parameters.json), with only the named change (1.6 / 2.4 GHz, ns):

4. R, G and L set to what the model asks at that corner and rate: tt 1940 / 1573, ss_hot 2000 / 2000 (runs still never lock), ff_cold 1700 / 1307.
5. Hysteresis set to 0, the redrawn pdrx's aim, with the defaults: tt 740 / 547, ss_hot 820 / 600, ff_cold 680 / 507, every run locked and no false lock.
6. As 5, with the model's logic given 2 logic cycles of reset hold and 3 of swap hold (the counts of the new logic, not its rules): tt 640 / 480, ss_hot 700 / 533, ff_cold 700 / 440.

The last attempt meets the row at 2.4 GHz at tt and ff_cold only. The row still needs pdrx's hysteresis under 1 ps, the new logic's rules, a pump that restarts in fewer than the 10 to 19 bus cycles it takes after a swap (model-swap-restart), and at ss_hot a leak well under the 79% of a step that drives R, G and L to 99 to 173.
