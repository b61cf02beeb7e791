# Clock-path bench in the signoff configuration

The clock-path bench now runs in every signoff run (`signoff/cowmix.toml`), so rows duty, duty_flag_clear and duty_mm are judged there. Its first signoff run, the clean-clone `.ci/run` of commit 0aa962a, refused two of its twelve nominal cases with the 20 ns of free settling the bench had then: ff_cold with a 45% input at 1.6 GHz (+0.139% of duty still to come) and ss_hot with a 45% input at 2.4 GHz (+0.135%). The presets of those two cases lie within 1 mV of where they settle, so the remaining drift is a slow mode of the loops, not a wrong start.

With 35 ns of settling the ff_cold case still had 0.0996% to come, against the 0.1% of the settling check, so the bench now settles for 50 ns (runs of 92 to 96 ns). All twelve cases then settle (`signoff sim --samples 0 signoff/cowmix.toml clockpath --corner CORNER` on commit e3a99d7 with SETTLE_NS at 50, schematic):

| Corner | 45%, 1.6 GHz | 45%, 2.4 GHz | 55%, 1.6 GHz | 55%, 2.4 GHz | Largest still to come |
|---|---|---|---|---|---|
| tt | 49.911 | 50.099 | 50.302 | 50.345 | 0.026% |
| ss_hot | 50.097 | 50.346 | 50.394 | 50.518 | 0.022% |
| ff_cold | 49.684 | 49.933 | 50.245 | 50.276 | 0.080% |

range_flag is 0 in every case. The ff_cold case at 45% and 1.6 GHz keeps 0.080% to come after 50 ns, so its slow mode decays with about 70 ns, and it has the least margin of the twelve.

Every one of the 32 mismatch samples of row duty_mm was refused in the same run, with 0.28 to 4.30% of duty still to come after 20 ns. A mismatch sample settles tens of millivolts of dcc1 and dcc2 away from the nominal presets, and the loops' 25 to 28 ns modes cannot cover that in the bench's run. The samples therefore give no figure, and the row stands in the pending list. Starting each sample from presets found for that sample, or a run long enough for the slowest mode, would give a figure; neither has been built.

With 50 ns of settling the first two samples at tt with a 45% input at 2.4 GHz were still refused (`signoff sim --samples 2 signoff/cowmix.toml clockpath --corner tt --at duty_in_pct=45 --at fclk_ghz=2.4`, commit 28cdc1f): 0.18 and 0.61% of duty still to come, with the window at 50.46 and 48.85%. The second sample's dcc1 was heading for about -88 mV against its preset of -136 mV.

Each run of 92 to 96 ns takes about 4.5 minutes of one core, so the bench's time limit in the configuration is 20 minutes, which leaves room for a loaded CI machine; the earlier 10 minutes was set for the 20 ns runs.

## Out of CI again

The clean-clone CI of commit a052ca3, the first with this bench in the signoff configuration at 50 ns of settling, did not finish within CI's two hours. Its 44 runs (12 corner cases and 32 mismatch samples) took 7.5 to 8.7 minutes of wall time each on the shared machine, about 330 core-minutes, and they shared two of signoff's five job slots with every other bench while the loop held the other three. The bench is back in `benches/long.toml` (`make clockpath`, with SAMPLES for the mismatch samples), and rows duty, duty_flag_clear and duty_mm stand in the pending list with the figures above (doc/notes/loop-split-runs.md).
