# Model: the replica's flag lags past its budget

The flag deck now times both flags of qbd on a ramp of vc up and back down at the pump's turbo slew of that corner and rate, after the slow triangle that gives the thresholds. The assert lag runs from vc crossing the assert point to the flag, and the release lag from vc crossing back over the release point to the flag falling. The model takes the later of hi and lo for each. The earlier deck timed hi asserting alone, on a 5 mV/ns ramp, and used that lag for both edges.

Bench `model` on commit 1bdcb7d (schematic, 1.6 / 2.4 GHz):

| Corner | Turbo slew (mV/ns) | Assert lag (ns) | Release lag (ns) | hi assert, release (mV) |
|---|---|---|---|---|
| tt | 5.51 / 5.52 | 11.30 / 11.38 | 6.24 / 6.18 | 190.2, 168.9 |
| ss_hot | 4.19 / 4.20 | 11.48 / 11.49 | 7.57 / 7.51 | 240.1, 215.7 |
| ff_cold | 7.07 / 7.08 | 9.75 / 9.75 | 5.09 / 5.00 | 169.2, 149.8 |

The lock budget gives the replica 10 ns or less from its assert to its flag, and the assert lag is 11.3 to 11.5 ns at tt and ss_hot. A swap waits for the flag, and vc travels 48 to 63 mV past the assert point at the turbo slew meanwhile, so every turbo swap lands on the control limit. The cause is in qbd and is not changed here. At ss_hot the assert point itself, 240 mV, leaves only 48 mV (2.4 GHz) and 55 mV (1.6 GHz) to the control limit.
