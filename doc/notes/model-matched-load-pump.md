# Model with the matched-load pump

Bench model at tt on the matched-load pump with its start-up and hold clamp (`signoff sim -j 1 --out build/signoff/model.tt signoff/cowmix.toml model --corner tt`, commit 07c6655, schematic). Row false_locks is met and row lock_time is missed at both clock rates.

| Figure | 1.6 GHz | 2.4 GHz |
|---|---|---|
| lock_ns (worst of 15360 runs) | 840.0 | 506.7 |
| false_locks, runs that lost lock | 0, 0 | 0, 0 |
| worst start (lock position, start, input duty) | +0.00 deg across 1/2, quadrant 2 at 180 deg, 45% | +0.25 deg across 3/0, quadrant 3 at 342 deg, 45% |
| tracking step, turbo step, mV a bus cycle | 0.353, 11.28 | 0.235, 7.48 |
| leak at 200 mV, offset, % of a step | 1.34, 0.37 | 1.54, 0.35 |
| control limit, mV | 273.7 | 347.6 |
| one-sign runs: settled, after a turbo exit, after the step | 7, 11, 16 | 6, 0, 15 |
| R, G, L asked for | 11, 12, 24 | 9, 10, 23 |
| dither, ps | 9.70 | 5.23 |

The CI run of commit 3096145, with the earlier pump, gave 580 and 507 ns at tt. The pump's leak at 200 mV fell from 25 to 79% of a step to 1.3 to 1.5%, and its turbo step rose to about 18 mV/ns, but the lock time at 1.6 GHz grew by 260 ns. The settled one-sign run at 1.6 GHz is 7 bus cycles against R = 6, so the lock qualification restarts in settled tracking at the worst lock positions, which sit on a quadrant boundary. The logic's R, G and L (6, 7 and 30) do not cover what the model asks for at either rate (defaults_cover 0). With the leak this small, the one-sign runs come from the detector and the loop's latency rather than the pump, so the run limits must be set again from this model. That was not done here, because the logic is outside this cell.

The model was fitted at tt only. The runs at ss_hot and ff_cold were not made on this cell.
