# Quadrant bench at every corner

The quadrant bench was run from benches/long.toml on the schematics (no extracted view), without mismatch (`--samples 0`) and on one core (`-j 1`). Each case was run alone, for example:

```
signoff sim -j 1 --samples 0 --out build/signoff/quadrant.ss_hot.2g4 benches/long.toml quadrant --corner ss_hot --at fclk_ghz=2.4
```

The runs below are on commit 2cd1b86, and the commits after it up to this note change only documents. Core-minutes are the "Transient analysis time" that ngspice prints at the end of run.log. The machine's load average was 8 to 9 on its 8 cores during these runs.

| Corner | fclk | Result | step_ps (limit 5) | Worst swap | Simulated time | Core-minutes |
|---|---|---|---|---|---|---|
| ss_hot | 1.6 GHz | quad_step met | 0.685 | 4 | 1.617 us | 15.6 (936.96 s, 193785 iterations) |
| ss_hot | 2.4 GHz | quad_step met | 1.323 | 4 | 1.476 us | 16.3 (980.51 s, 200953 iterations) |
| tt | 1.6 GHz | quad_step met | 1.387 | 8 | 1.024 us | 12.2 (730.43 s, 187383 iterations) |
| tt | 2.4 GHz | quad_step met | 1.095 | 10 | 0.924 us | 15.0 (897.75 s, 190693 iterations) |
| ff_cold | 1.6 GHz | quad_step met | 0.663 | 6 | 0.877 us | 12.0 (721.09 s, 194481 iterations) |
| ff_cold | 2.4 GHz | quad_step met | 0.670 | 10 | 0.778 us | 10.7 (641.96 s, 196585 iterations) |

Every case found all twelve swaps in the expected order, and row quad_step is met at every corner and both clock rates. The largest step is 1.39 ps, at tt and 1.6 GHz on the band swap of the third boundary. At 2.4 GHz the swap back at the assert point (swaps 1, 4, 7 and 10) gives 0.8 to 1.3 ps at ss_hot and tt. The figures depend on the time step at the level of 1 ps (see the run-time note), which is well inside the 5 ps limit. Row quad_step_mm (8 samples at tt and 2.4 GHz) has not been run.

## Steps at each swap, in ps

| Swap | ss_hot 1.6 | ss_hot 2.4 | tt 1.6 | tt 2.4 | ff_cold 1.6 | ff_cold 2.4 |
|---|---|---|---|---|---|---|
| 0 | 0.287 | -0.053 | 0.117 | -0.079 | 0.126 | -0.082 |
| 1 | 0.074 | 1.084 | -0.072 | 0.959 | 0.515 | 0.130 |
| 2 | -0.435 | -0.391 | 0.285 | 0.173 | 0.381 | -0.286 |
| 3 | -0.596 | -0.262 | 0.137 | -0.390 | -0.334 | -0.154 |
| 4 | 0.685 | 1.323 | 0.092 | 1.054 | 0.499 | 0.455 |
| 5 | 0.395 | -0.361 | -0.029 | -0.408 | -0.018 | -0.008 |
| 6 | 0.396 | -0.258 | 0.605 | -0.039 | 0.663 | -0.156 |
| 7 | 0.152 | 1.019 | 0.735 | 0.812 | 0.337 | 0.345 |
| 8 | 0.467 | 0.185 | 1.387 | 0.610 | 0.154 | -0.036 |
| 9 | -0.514 | -0.495 | 0.017 | -0.447 | -0.164 | -0.515 |
| 10 | 0.525 | 1.108 | -0.317 | 1.095 | 0.056 | 0.670 |
| 11 | 0.334 | -0.206 | -0.071 | 0.021 | 0.148 | -0.100 |

## Weights before each swap, in percent

The weight is now taken from the slot currents averaged over 4 bus periods (see the note on the weight measure), so it does not compare with the figures of earlier runs, which averaged the ratio. Swap 2 is made at the assert point after the first visit's climb, and swaps 5, 8 and 11 inside the band.

| Swap | ss_hot 1.6 | ss_hot 2.4 | tt 1.6 | tt 2.4 | ff_cold 1.6 | ff_cold 2.4 |
|---|---|---|---|---|---|---|
| 0 | 0.111 | 0.113 | 0.069 | 0.070 | 0.046 | 0.051 |
| 1 | 0.118 | 0.117 | 0.069 | 0.073 | 0.045 | 0.051 |
| 2 | 0.111 | 0.112 | 0.089 | 0.091 | 0.077 | 0.083 |
| 3 | 0.111 | 0.112 | 0.073 | 0.070 | 0.049 | 0.048 |
| 4 | 0.117 | 0.116 | 0.072 | 0.073 | 0.048 | 0.050 |
| 5 | 0.234 | 0.232 | 0.216 | 0.206 | 0.201 | 0.186 |
| 6 | 0.111 | 0.111 | 0.069 | 0.068 | 0.043 | 0.047 |
| 7 | 0.118 | 0.118 | 0.069 | 0.068 | 0.042 | 0.047 |
| 8 | 0.234 | 0.231 | 0.204 | 0.199 | 0.179 | 0.183 |
| 9 | 0.112 | 0.111 | 0.071 | 0.070 | 0.046 | 0.048 |
| 10 | 0.117 | 0.117 | 0.073 | 0.070 | 0.045 | 0.048 |
| 11 | 0.234 | 0.230 | 0.216 | 0.206 | 0.191 | 0.186 |

## Earlier runs

On commits d7072c5, 59b4734 and d583772 (the same circuit and bench), before the weight measure was mended, ss_hot at 2.4 and 1.6 GHz ran the whole swap sequence (3.110 and 3.212 us simulated, 19.1 and 16.7 core-minutes) and then failed with "argument out of range for divide", so they gave no figure. ff_cold gave 0.710 ps at 2.4 GHz and 0.655 ps at 1.6 GHz (13.9 and 13.4 core-minutes). That bench approached each boundary in tracking from the far side of the band, and at ss_hot it approached the first one from vc near zero.

## With the redesigned pump

The bench was run once more on commit 7aa5390, which carried the redesigned pump with current-source loads and a base-current return (`signoff sim -j 2 --samples 0 benches/long.toml quadrant --corner CORNER`, schematic). That pump is no longer in the tree (see the note on the redesign against the leak), so these figures do not stand for the cell. Every swap came in order at every corner, and the largest step was 0.63 / 0.91 ps at tt, 0.56 / 0.91 ps at ss_hot and 0.35 / 0.54 ps at ff_cold at 1.6 / 2.4 GHz.

With the phase FSM of commit db4cd07, which holds the pump for two logic cycles at a swap instead of four, the case at tt and 2.4 GHz was run again in the same way on commit e8369e2 (schematic, `--samples 0`, `-j 1`). It found all twelve swaps in order, and step_ps is 1.060 ps (swap 4, against 1.054 ps there before and 1.095 ps worst), so row quad_step is met. ngspice reported 238.3 s of transient analysis time on a machine shared with other runs. The other corners and clock rates have not been run with the shorter hold.
