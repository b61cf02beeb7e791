# Quadrant bench at ss_hot and ff_cold

The quadrant bench was run from benches/long.toml at commit d7072c5, on the schematics (no extracted view), without mismatch (`--samples 0`) and on one core (`-j 1`). Each case was run alone, for example:

```
signoff sim -j 1 --samples 0 --out build/signoff/quadrant.ss_hot.2g4 benches/long.toml quadrant --corner ss_hot --at fclk_ghz=2.4
```

The run at ss_hot and 2.4 GHz completed the whole swap sequence (the deck stopped on `done` at 3.110 us), but the control block then failed to compute the swap weight, with `Error: argument out of range for divide` in the term `100 * ix / (ix + iy)`. The table (`quadrant.txt`) is written after that line, so it was never written and the run gave no step_ps, swapN_ps or swapN_w_pct. Row quad_step is not measured at this corner.

| Corner | fclk | Result | step_ps | Core-minutes | Error line in run.log |
|---|---|---|---|---|---|
| ss_hot | 2.4 GHz | failed after the transient | none | 19.1 (1143.06 s, 255920 iterations) | `Error: argument out of range for divide` |

Core-minutes are the "Transient analysis time" that ngspice prints at the end of run.log.
