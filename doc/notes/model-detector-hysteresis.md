# Model: the detector's hysteresis sets the runs and the dither

The model's detector deck now ramps the skew of d against ck up by 0.3 ps a bus cycle from -18 to +6 ps and back down, with pdrx loaded by cp and cml2cmos as before. pdrx as it stands in the tree flips from late to early at -0.6 ps going up and from early to late at -11.7 ps going down (tt, 2.4 GHz, bench `model` on commit 1bdcb7d, schematic). Its hysteresis is 11.1 ps at both clock rates at tt, and the offset, the mean of the two flip points, is -6.1 ps at 2.4 GHz and -7.3 ps at 1.6 GHz. The earlier deck crept up only and read the up flip alone as the offset (-1.0 ps at tt and 2.4 GHz, bench `model` on commit 6b28465).

The model's decision now keeps the last one: a late decision holds until the output is half the hysteresis earlier than the offset, and an early one likewise. With the measured 11.1 ps, bench `model` at tt gives:

| Figure | tt 1.6 GHz | tt 2.4 GHz |
|---|---|---|
| dither_pp_ps | 16.7 | 13.4 |
| settled_run (logic cycles) | 21 | 33 |
| R, G, L needed | 32, 33, 47 | 50, 51, 66 |
| lock_ns | 2000 (some runs never lock) | 2000 (some runs never lock) |

The dither now agrees with the 10 to 13 ps that the whole transistor deck shows at 2.4 GHz (finding 48 of the design review), where the model without hysteresis gave 2.4 ps. The long one-sign runs come from lock positions in the bends of the curve, where a tracking step moves the output by a small fraction of a picosecond, so the output takes many logic cycles to cross the 11 ps band. With R = 6 those runs never qualify lock.

The cause is in pdrx, which is being redrawn so that its latch forgets its last decision. The same sweeps on the parameters that the tt, 2.4 GHz run fitted (its parameters.json), with only the hysteresis changed by hand, gave R, G, L needs of 21, 24, 47 and runs that never lock at 0.8 ps, and 1, 24, 47 with every run locked in 547 ns at 0 ps, so the budget's 1 ps is about the largest that the run limits tolerate. The bench takes the hysteresis from the deck at every run, so the redrawn cell will show in the figures without a change to the model.
