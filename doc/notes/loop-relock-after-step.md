# Relock after the step with the reversal-based gear

With lock and gear on sign reversals and one-sign runs (R, G and L at 6, 7 and 30), the boundary run on behavioural views ended in turbo. The 30-degree step came at bus cycle 1400, turbo returned at 1762 after G one-sign logic cycles, the swap held the pump from 1890 to 2018, and turbo ended at 2242, eight bus cycles before the run's end at 2250. The loop bench then printed locked 0, because the last 128 bus cycles were not all in tracking (test_loop_behavioural, merged tree, behavioural views, tt).

The transistor run at tt with the old gear (two one-sign cycles to turbo, commit f28481b) had turbo back at 1578 and out at 2090, so the larger G delays the return by about five logic cycles (160 bus cycles), and the transistor run would end in turbo too. The run now ends at bus cycle 2500, which leaves about 250 bus cycles of tracking after the relock at tt. This costs about 11% more run time in the boundary run.
