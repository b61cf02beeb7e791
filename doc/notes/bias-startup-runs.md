# bias: start-up runs after the current-sensing start-up

These are schematic runs of the bias bench at commit cc2c736 (`signoff sim signoff/cowmix.toml bias --corner CORNER`). Every case ends in the designed state: the operating points guessed at the low state and at the designed state, the transients started from both states, and the 2 ns, 1 us, 10 us, 100 us and 1 ms supply ramps give the same vbg and output current to the fifth digit.

| Corner | vbg (V), every case | ib (uA), every case | start_fast_ns | start_ns | ib_peak_ua | icc_ma | vce_max_v | vbc_max_v | vce_fast_start_v |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2048 | 20.58 | 54.9 | 829 | 25.5 | 0.079 | 1.02 | -0.07 | 2.15 |
| ss_hot | 1.2145 | 18.71 | 60.3 | 888 | 22.1 | 0.084 | 0.73 | 0.03 | 2.04 |
| ff_cold | 1.1996 | 22.82 | 44.7 | 764 | 31.6 | 0.083 | 1.24 | -0.13 | 2.27 |

The low state was forced as pg 1.53 V, bg 0.78 V, bt 0.674 V, c1 1.85 V with the start-up node sd at 0 V, which is where the earlier preset start-up held the core at tt. After the 2 ns ramp the cell now settles in 45 to 60 ns instead of 18 to 32 ns, because the pull-down stops near 25 uA per output instead of presetting every mirror. The output peak on that ramp is 31.6 uA at ff_cold. Supply current rose from 0.076 to 0.079 mA at tt for the start-up's current comparison.
