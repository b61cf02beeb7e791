# Model: every swap at the control limit steps the phase back

The curve deck now sweeps all four quadrants in the order the loop travels them: vc rises through quadrants 0 and 2 and falls through 1 and 3, and each swap is made with vc at 300 mV, the end where both quadrants' curves meet. The step of the output edge at each swap of the sweep is the difference of the two levels on either side of it (bench `model` on commit 1bdcb7d, schematic, ps, a negative step is backward):

| Corner | 0/1 at 1.6 GHz | 1/2 | 2/3 | 0/1 at 2.4 GHz | 1/2 | 2/3 |
|---|---|---|---|---|---|---|
| tt | -0.39 | -0.37 | -0.38 | -0.64 | -0.60 | -0.63 |
| ss_hot | -0.50 | -0.47 | -0.49 | -0.90 | -0.84 | -0.89 |
| ff_cold | -0.18 | -0.17 | -0.18 | -0.39 | -0.37 | -0.39 |

Every swap steps back, at every corner and without mismatch, against the architecture's rule that every swap steps forward. This is the failure of finding 29 of the design review. At 300 mV the idle slot's weight is about 3e-6 at tt, far below the 0.06% at which the two curves meet, and the pump's limit (288 to 305 mV) sits there. The replica's assert point (169 to 240 mV) is itself past the meeting weight, about 174 mV at tt. Within a quadrant the phase even turns back over the last 80 mV at tt and 2.4 GHz (90.43 half-rate degrees at 220 mV, 90.42 at 300 mV).

The smooth shape that the model fitted before could not follow these ends, and gave steps of -0.13 to -0.28 ps at tt and 2.4 GHz and +1.4 ps at ss_hot and 1.6 GHz. The model now adds each quadrant's residual at every measured level, so it reproduces the steps above within 0.04 ps. With the logic in the tree no run of the sweep raised its flag more than 15 ps from lock at any corner, so false_locks is 0, but the margin rests on the steps staying under a picosecond. The fix is the control limit from a tap of the replica, between the assert point and the meeting weight, and an assert point that comes before the meeting weight, both in the cells, which are not changed here.
