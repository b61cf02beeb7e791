# Loop bench in three runs, and CI within its time limit

The clean-clone CI of commit a052ca3 did not finish within the two hours that CI allows. The clock-path bench had joined the signoff configuration with 50 ns of settling, and its 44 cases (12 corner cases and 32 mismatch samples) took 7.5 to 8.7 minutes of wall time each on the shared machine, about 330 core-minutes in all. Signoff runs five jobs, three of which are the loop benches for well over an hour, so the clock-path cases shared two job slots with every other bench and ran on long after the loop had finished. The loop itself was near the limit as well: at ff_cold its mixer curve (about 15 minutes) and its boundary run of 2650 bus cycles (about 89 core-minutes at 2.0 s a bus cycle) ran one after the other on one core.

## Fix

The clock-path bench is back in `benches/long.toml` (`make clockpath`), and its rows duty, duty_mm and duty_flag_clear stand in the pending list with the figures from the runs by hand.

The boundary run is split into two decks that run beside the mid-curve run.

| Run | Start | Length | Figures |
|---|---|---|---|
| acquire | vc 60 degrees before lock in quadrant 0, lock 15 degrees past the 0/1 boundary | 1550 bus cycles | lock_ns, swaps before the step, boundary dither over the last 512 bus cycles, lock held to the end |
| step | vc at lock in quadrant 1, same ckref | step back 30 degrees at bus cycle 800, end at 1900 | swaps after the step, lock held through the step, settled end, power, step response, model_error_pct |
| middle | vc at lock at the steepest point of quadrant 0 | 1000 bus cycles | mid-curve dither |

locked needs lock held in both the acquisition and the step run and a settled end of the step run. crossings is the smaller of the acquisition's swaps and the step run's swaps after the step.

The logic leaves reset in quadrant 0, so the step run uses a wrapper (`benches/cosim_q1.sv`, compiled to `build/rtl/cowmix_cosim_q1.vvp`) that loads quadrant 1 into the phase FSM 1 ps after the FSM's reset release. The pump is held at that moment, so vc keeps its preset. The loop bench counts the step run's swaps only after the first sample in quadrant 1, because the load itself toggles sel_i. An Icarus test checks that the wrapper leaves reset in quadrant 1 and keeps it.

Command benches other than the loop, and the unit tests, run at nice 10, so the loop decks keep their cores.

## Runs

Behavioural views, tt, 2.4 GHz (the unit test on commit 0370733): acquisition lock at 337 ns, boundary dither 3.44 ps, step run in lock from 177 ns, one swap in each run, locked 1, crossings 1. The step run turned to turbo at bus cycle 1153, swapped at 1281 and left turbo at 1633, 267 bus cycles before its end.
