# Clock-path bench at the corners

The clock-path bench was run from benches/long.toml on the schematics, with npn13G2 self-heating on, without mismatch (`--samples 0`) and on one core (`-j 1`), one case at a time, for example:

```
signoff sim -j 1 --samples 0 --out build/signoff/clockpath.ss_hot.45.2g4 benches/long.toml clockpath --corner ss_hot --at duty_in_pct=45 --at fclk_ghz=2.4
```

Each case holds its integrators at the preset of its corner and case until 35 ns, lets the loops run, and reads the output duty over the last 16 cycles (see the note on the clock-path start and run time). The bench settled for 20 ns after the release in these runs, and settles for 50 ns from commit e3a99d7 on (see the note on the clock-path bench in signoff). Where a case had no preset near its settled state yet, it was run with `CLOCKPATH_SETTLE_NS` set to 50 or 80, which lengthens the free run and changes nothing else, and the integrator levels of that run became the case's preset.

## Results

Every run is listed, the refused ones too. "Drift" is the change of output duty between the two halves of the window. "Still to come" scales it, and each integrator's change, by 30 ns over the spacing of the halves, as the bench does from commit be98993 on. It refuses a case where more than 0.1% of duty, 10 mV of dcc1 or 2.5 mV of dcc2 is still to come, and then prints no duty_pct and no range_flag. The duty given for a run that is not settled is the window's duty from the log, and it is not a settled figure. Runs on earlier commits printed the same drift and changes but judged them differently (the duty alone, scaled by 20 ns on 89c8ddf, by 50 ns on 788722c and 5472f75, and by 30 ns on 403696c and 7c4232d), so the result column is worked out again from their logs. The run at tt with a 55% input at 1.6 GHz on 5472f75 was refused then and counts as settled now, so it has a duty but printed no range_flag. The dcc columns give each integrator's mean over the window and, in brackets, its change from the first half to the second.

| Corner | Input | Clock | Commit | Preset dcc1 / dcc2 (mV) | Run (ns) | duty_pct (48 to 52%) | range_flag (0) | Drift (%) | Still to come (%) | dcc1 / dcc2 (mV) | Core-minutes | Result (dcc1 / dcc2 still to come) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 45% | 2.4 GHz | 89c8ddf | -136.0 / 16.0 | 62.2 | 50.106 | 0 | -0.0011 | -0.010 | -135.8 (-0.02) / 16.5 (+0.00) | 2.90 | settled (-0.2 / +0.0 mV to come) |
| tt | 45% | 1.6 GHz | 89c8ddf | -151.0 / -26.0 | 65.5 | 49.906 | 0 | +0.0025 | +0.015 | -153.1 (-0.85) / -24.3 (+0.32) | 2.97 | settled (-5.1 / +1.9 mV to come) |
| tt | 55% | 2.4 GHz | 89c8ddf | 142.0 / 57.0 | 62.2 | 50.301 | none | +0.0258 | +0.232 | 138.2 (-0.52) / 54.1 (-0.32) | 2.85 | not settled (-4.7 / -2.9 mV to come) |
| tt | 55% | 2.4 GHz | 5472f75 | 132.5 / 52.1 | 62.2 | 50.377 | none | -0.0209 | -0.188 | 134.7 (+0.29) / 54.7 (+0.26) | 2.99 | not settled (+2.6 / +2.3 mV to come) |
| tt | 55% | 2.4 GHz | 68c8a03 | 136.0 / 54.4 | 62.2 | 50.341 | 0 | -0.0020 | -0.018 | 136.0 (-0.01) / 54.7 (+0.00) | 2.60 | settled (-0.1 / +0.0 mV to come) |
| tt | 55% | 1.6 GHz | 788722c | 157.0 / 49.0 | 65.5 | 50.177 | none | +0.0216 | +0.130 | 158.4 (-0.07) / 45.6 (-0.71) | 2.93 | not settled (-0.4 / -4.3 mV to come) |
| tt | 55% | 1.6 GHz | 5472f75 | 159.9 / 43.3 | 65.5 | 50.246 | none | +0.0151 | +0.091 | 159.9 (-0.37) / 42.0 (-0.25) | 3.15 | settled (-2.2 / -1.5 mV to come) |
| ss_hot | 45% | 2.4 GHz | 788722c | -136.0 / 16.0 | 62.2 | 51.166 | none | -0.1706 | -1.535 | -134.6 (-0.39) / 44.9 (+3.77) | 2.70 | not settled (-3.5 / +33.9 mV to come) |
| ss_hot | 45% | 2.4 GHz | 5472f75 | -133.6 / 65.1 | 122.2 | 50.402 | 0 | -0.0056 | -0.050 | -143.1 (-0.13) / 62.2 (+0.17) | 5.24 | settled (-1.2 / +1.5 mV to come) |
| ss_hot | 55% | 2.4 GHz | 788722c | 142.0 / 57.0 | 62.2 | 51.331 | none | -0.1004 | -0.904 | 136.9 (-0.16) / 72.9 (+2.92) | 2.74 | not settled (-1.4 / +26.3 mV to come) |
| ss_hot | 55% | 2.4 GHz | 5472f75 | 130.1 / 85.1 | 122.2 | 50.484 | 0 | +0.0026 | +0.023 | 143.1 (+0.13) / 91.2 (-0.10) | 5.28 | settled (+1.2 / -0.9 mV to come) |
| ss_hot | 55% | 2.4 GHz | 7c4232d | 144.0 / 91.2 | 62.2 | 50.723 | none | +0.0478 | +0.430 | 137.8 (-0.31) / 85.2 (-0.06) | 2.39 | not settled (-2.8 / -0.5 mV to come) |
| ss_hot | 55% | 2.4 GHz | c5a7e6f | 144.0 / 91.2 | 62.2 | 50.490 | 0 | -0.0034 | -0.031 | 144.1 (-0.03) / 90.8 (-0.06) | 2.67 | settled (-0.3 / -0.5 mV to come) |
| ss_hot | 45% | 1.6 GHz | 5472f75 | -154.4 / 17.8 | 125.5 | 50.097 | 0 | +0.0047 | +0.028 | -158.6 (-0.35) / 12.4 (+0.05) | 5.45 | settled (-2.1 / +0.3 mV to come) |
| ss_hot | 45% | 1.6 GHz | fc51410 | -160.0 / 12.4 | 65.5 | 50.146 | 0 | +0.0040 | +0.024 | -159.3 (-0.11) / 12.3 (+0.13) | 2.61 | settled (-0.7 / +0.8 mV to come) |
| ss_hot | 55% | 1.6 GHz | 403696c | 167.5 / 83.0 | 125.5 | 50.401 | 0 | -0.0078 | -0.047 | 159.1 (+0.21) / 63.1 (+0.09) | 5.41 | settled (+1.3 / +0.5 mV to come) |
| ff_cold | 45% | 2.4 GHz | 403696c | -136.0 / 16.0 | 122.2 | 49.928 | 0 | +0.0023 | +0.021 | -142.1 (+0.05) / -8.5 (-0.05) | 6.89 | settled (+0.4 / -0.4 mV to come) |
| ff_cold | 45% | 2.4 GHz | 7c4232d | -142.1 / -8.5 | 62.2 | 50.093 | 0 | +0.0049 | +0.044 | -147.1 (+0.15) / -12.7 (+0.41) | 2.91 | not settled (+1.3 / +3.7 mV to come) |
| ff_cold | 45% | 2.4 GHz | c5a7e6f | -142.1 / -8.5 | 62.2 | 49.933 | 0 | +0.0053 | +0.048 | -142.2 (+0.04) / -8.7 (-0.02) | 3.31 | settled (+0.4 / -0.2 mV to come) |
| ff_cold | 55% | 2.4 GHz | 7c4232d | 142.0 / 29.9 | 92.2 | 50.281 | 0 | +0.0060 | +0.054 | 143.6 (-0.31) / 38.5 (+0.07) | 4.66 | settled (-2.8 / +0.6 mV to come) |
| ff_cold | 45% | 1.6 GHz | 7c4232d | -162.8 / -47.7 | 95.5 | 49.757 | 0 | -0.0060 | -0.036 | -172.0 (+0.05) / -46.9 (+0.58) | 4.77 | not settled (+0.3 / +3.5 mV to come) |
| ff_cold | 45% | 1.6 GHz | c5a7e6f | -172.0 / -46.0 | 95.5 | 49.684 | 0 | +0.0130 | +0.078 | -171.2 (-0.04) / -44.4 (+0.03) | 3.87 | settled (-0.2 / +0.2 mV to come) |
| ff_cold | 55% | 1.6 GHz | 7c4232d | 165.3 / 16.6 | 95.5 | 50.249 | 0 | +0.0127 | +0.076 | 173.3 (-0.32) / 34.2 (+0.06) | 4.47 | settled (-1.9 / +0.4 mV to come) |
| ff_cold | 55% | 1.6 GHz | cc041a2 | 173.0 / 34.3 | 65.5 | 50.210 | 0 | +0.0058 | +0.035 | 173.7 (-0.41) / 35.0 (-0.19) | 3.10 | settled (-2.5 / -1.1 mV to come) |

Runs of 62.2 and 65.5 ns are the bench itself, with 20 ns of settling, and cost 2.4 to 3.3 core-minutes. The bench settled on its own presets at all four tt cases, at ss_hot with a 55% input at 2.4 GHz and a 45% input at 1.6 GHz, and at ff_cold with a 45% input at 2.4 GHz and a 55% input at 1.6 GHz, within 0.05% of the long runs at the same case. The other four cases have been run only long. Runs of 122 to 126 ns (80 ns of settling) and 92 to 96 ns (50 ns) found where the ss_hot and ff_cold cases settle. Their integrator levels are the presets of commit 7857879, together with the gate-line and common-mode levels of each corner.

## What the runs show

Every case settles between 49.7 and 50.5% of output duty against 48 to 52%, and no settled run raised a range or duty flag in its window (range_flag 0). The first loop alone leaves ck 1.2 to 1.5% from 50% (48.5 to 48.8% for a 45% input, 51.2 to 51.4% for 55%), and the second loop takes up the rest.

The integrators settle at levels that move with the corner. dcc2 settles 21 to 46 mV higher at ss_hot than at tt and 8 to 25 mV lower at ff_cold. dcc1 sits within 8 mV of its tt level at ss_hot and 6 to 19 mV further from zero at ff_cold. The first runs at ss_hot, which used the tt presets, were therefore still 17 to 18 mV of dcc2 short of where the long runs settled 20 ns after the release, and read 51.2 to 51.3%.

Gate lines charged to their tt levels moved after the release at ss_hot and ff_cold, because the 2u/1u diode lines settle 45 mV above their tt level at ss_hot and 42 mV below it at ff_cold, and pushed the loops away from a preset that was right. The run at ss_hot with a 55% input at 2.4 GHz on 7c4232d moved 6 mV of dcc1 away from the level where its long run had settled, and was refused. On c5a7e6f, with each corner's own gate-line levels, the same case read 50.490% against 50.484% for its long run, and settled in 2.67 core-minutes.

The bench was not run with mismatch (row duty_mm). Its runs at the crossing corners are in the note on the block benches at the crossing corners.
