# Quadrant bench at ss_hot and ff_cold

The quadrant bench was run from benches/long.toml on the schematics (no extracted view), without mismatch (`--samples 0`) and on one core (`-j 1`). Each case was run alone, for example:

```
signoff sim -j 1 --samples 0 --out build/signoff/quadrant.ss_hot.2g4 benches/long.toml quadrant --corner ss_hot --at fclk_ghz=2.4
```

The commits after d7072c5 change only these notes, so every run below simulated the same circuit and bench. Core-minutes are the "Transient analysis time" that ngspice prints at the end of run.log.

| Corner | fclk | Commit | Result | step_ps (limit 5) | Simulated time | Core-minutes |
|---|---|---|---|---|---|---|
| ss_hot | 2.4 GHz | d7072c5 | failed after the transient, no figures | none | 3.110 us | 19.1 (1143.06 s, 255920 iterations) |
| ff_cold | 2.4 GHz | d7072c5 | quad_step met | 0.710 | 1.274 us | 13.9 (831.75 s, 226894 iterations) |
| ss_hot | 1.6 GHz | 59b4734 | failed after the transient, no figures | none | 3.212 us | 16.7 (999.14 s, 234581 iterations) |
| ff_cold | 1.6 GHz | d583772 | quad_step met | 0.655 | 1.413 us | 13.4 (805.29 s, 220618 iterations) |

## ss_hot at both clock rates

Both runs completed the whole swap sequence (the deck stopped on `done`), but the control block then failed to compute the swap weight:

```
Error: argument out of range for divide
  in term: 100 * ix / (ix + iy)
```

The table (`quadrant.txt`) is written after that line, so it was never written and neither run gave step_ps, swapN_ps or swapN_w_pct. Row quad_step is not measured at ss_hot. ngspice gives this error only for a division by exactly zero, so at ss_hot the two saved collector currents of mixer A sum to zero at one time point at least. The same deck wrote its table at ff_cold.

## ff_cold at both clock rates

Every one of the twelve swaps came in the expected order at both clock rates. The largest step is swap 4 at 2.4 GHz (0.710 ps) and swap 2 at 1.6 GHz (0.655 ps).

| Swap | swapN_ps, 2.4 GHz | swapN_w_pct, 2.4 GHz | swapN_ps, 1.6 GHz | swapN_w_pct, 1.6 GHz |
|---|---|---|---|---|
| 0 | 0.030 | 0.083 | 0.270 | 0.077 |
| 1 | 0.535 | 0.083 | 0.591 | 0.075 |
| 2 | 0.160 | 0.083 | 0.655 | 0.076 |
| 3 | -0.190 | 0.083 | -0.187 | 0.077 |
| 4 | 0.710 | 0.083 | 0.133 | 0.075 |
| 5 | 0.113 | 0.217 | 0.266 | 0.210 |
| 6 | -0.219 | 0.082 | 0.388 | 0.075 |
| 7 | 0.393 | 0.082 | 0.115 | 0.074 |
| 8 | 0.213 | 0.215 | 0.487 | 0.205 |
| 9 | -0.302 | 0.081 | -0.163 | 0.075 |
| 10 | 0.692 | 0.082 | 0.316 | 0.074 |
| 11 | -0.278 | 0.214 | 0.051 | 0.207 |
