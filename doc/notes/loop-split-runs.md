# Loop bench in three runs, and CI within its time limit

The clean-clone CI of commit a052ca3 did not finish within the two hours that CI allows. The clock-path bench had joined the signoff configuration with 50 ns of settling, and its 44 cases (12 corner cases and 32 mismatch samples) took 7.5 to 8.7 minutes of wall time each on the shared machine, about 330 core-minutes in all. Signoff runs five jobs, three of which are the loop benches for well over an hour, so the clock-path cases shared two job slots with every other bench and ran on long after the loop had finished. The loop itself was near the limit as well: at ff_cold its mixer curve (about 15 minutes) and its boundary run of 2650 bus cycles (about 89 core-minutes at 2.0 s a bus cycle) ran one after the other on one core.

## Fix

The clock-path bench is back in `benches/long.toml` (`make clockpath`), and its rows duty, duty_mm and duty_flag_clear stand in the pending list with the figures from the runs by hand.

The boundary run is split into two decks that run beside the mid-curve run.

| Run | Start | Length | Figures |
|---|---|---|---|
| acquire | vc 60 degrees before lock in quadrant 0, lock 15 degrees past the 0/1 boundary | 1550 bus cycles | lock_ns, swaps before the step, boundary dither over the last 512 bus cycles, lock held to the end |
| step | vc at lock in quadrant 1 with lock set and the tracking gear, same ckref | step back 30 degrees at bus cycle 700, end at 1850 | swaps after the step, lock held through the step, settled end, power, step response, model_error_pct |
| middle | vc at lock at the steepest point of quadrant 0 | 1000 bus cycles | mid-curve dither |

locked needs lock held in both the acquisition and the step run and a settled end of the step run. crossings is the smaller of the acquisition's swaps and the step run's swaps after the step.

The logic leaves reset in quadrant 0 with lock clear and the turbo gear, so the step run uses a wrapper (`benches/cosim_locked.sv`, compiled to `build/rtl/cowmix_cosim_locked.vvp`). It loads quadrant 1 into the phase FSM 1 ps after the FSM's reset release, and sets lock and the tracking gear 1 ps after the run release that follows clk_ok. The pump is held at both moments, so vc keeps its preset. The loop bench counts the step run's swaps only after the first sample in quadrant 1, because the load itself toggles sel_i. An Icarus test checks that the wrapper leaves reset in quadrant 1, sets lock and tracking only once clk_ok is high, and keeps them.

Command benches other than the loop, and the unit tests, run at nice 10, so the loop decks keep their cores.

## Runs

Behavioural views, tt, 2.4 GHz (the unit test on commit 0370733): acquisition lock at 337 ns, boundary dither 3.44 ps, step run in lock from 177 ns, one swap in each run, locked 1, crossings 1. The step run turned to turbo at bus cycle 1153, swapped at 1281 and left turbo at 1633, 267 bus cycles before its end.

## First attempt: the step run left to qualify lock by itself

The first version of the step run loaded only the quadrant and left lock to qualify by itself before the step at bus cycle 800 (commit 0370733, schematic, ss_hot, 2.4 GHz). It left turbo at bus cycle 503 about 4.7 ps from lock and then slewed in tracking in one direction for about 260 bus cycles, to 6 ps on the other side. That run of one sign is 8 logic cycles, longer than R (6), so lock never qualified before the step, and the flag did not rise at all in the run. The acquisition at the same corner and lock position qualified lock 160 bus cycles after its turbo exit, because its last turbo approach ended closer to lock. At ss_hot the slow tracking at this lock position leaves lock qualification marginal, which is the same cause as the model's ask for a larger R there (pending item logic-run-limits). The step run tests that lock is held through the step, not that it is reached, so it now starts with lock set. The other figures of that run: acquisition lock 452.8 ns, boundary dither 10.25 ps, mid-curve dither 11.38 ps, one swap in each run, power 26.2 mW, model_error 53.4%; the step run turned to turbo 375 bus cycles after the step, swapped at 567 and left turbo at 951. It took 68 minutes of wall time for 145 core-minutes (acquisition 45.8, step run 55.8, mid-curve run 29.1 core-minutes).

## Step run started in lock

At ss_hot on commit c8d9984 (schematic, 2.4 GHz, `signoff sim signoff/cowmix.toml loop --corner ss_hot`): locked 1, crossings 1 (one swap in the acquisition, one after the step), lock 452.8 ns in the acquisition, dither 11.38 ps (10.25 ps past the boundary, 11.38 ps at mid-curve), power 26.2 mW, model_error 78.7%. The step run's logic took lock and the tracking gear at bus cycle 311, returned to turbo at 695 on a one-sign run longer than G while it slewed from its preset to the detector's lock point, and was back in tracking at 759, after the step. So the step came in turbo, which the model is started with, and model_error rose from 53.4% (step in tracking at bus cycle 800, first attempt) to 78.7%. After the step the gear turned to turbo at bus cycle 1079, swapped at 1207 and left turbo at 1591, 259 bus cycles before the end. The bench took 59 minutes of wall time and 128 core-minutes: mixer curve and block benches about 14, acquisition 38.8, step run 46.7 and mid-curve run 27.7.

## Clean-clone CI

`.ci/run` on a clean clone of commit a17546f (empty HOME, 8 cores): 92 minutes, pytest 522 passed, SIGNOFF OPEN (spec 37 of 54). The loop bench printed locked 1 and crossings 1 at every corner, lock 402.5 / 452.8 / 347.7 ns, dither 12.69 / 11.38 / 12.68 ps (past the boundary 10.96 / 10.25 / 9.40 ps), power 30.3 / 26.2 / 35.6 mW and model_error 60.8 / 78.7 / 61.9% at tt / ss_hot / ff_cold. The step runs left turbo after the step at bus cycles 1470, 1591 and 1530, 380, 259 and 320 bus cycles before their end. The loop took 156, 147 and 175 core-minutes, and the ff_cold step run ended 89 minutes after signoff began.
