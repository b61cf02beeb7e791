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
