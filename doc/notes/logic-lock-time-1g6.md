# Lock time at 1.6 GHz in the logic bench

The lock_at_1g6 case of the logic bench (typed-in tt plant of the phase-domain model, start at mid-curve in quadrant 0, lock at mid-curve in quadrant 1, which is half a bus period away) raised lock 558 ns after the release of reset (the case prints 573 ns, the clk edge at which it reads the flag), against the 500 ns that the specification allows for lock at either end of the clock range. The same start at 2.4 GHz locks in 359 ns. Most of the time goes to the logic's own pipeline, which is counted in logic cycles of 20 ns at 1.6 GHz. The steps below are read from the outputs after each clk edge.

| Step | Time | Plan's budget |
|---|---|---|
| pump held after reset (hold falls on the fifth clk edge) | 100 ns | 40 ns |
| turbo to the boundary, flag lag and the swap decision | 140 ns | 80 ns of travel |
| swap hold | 80 ns | 80 ns a swap |
| turbo back to the lock point | 75 ns | |
| gear change, the first reversal four edges after its cycle | 65 ns | 20 ns |
| six reversals to qualify lock | 100 ns | 120 ns |

The reset hold and the class latency at the gear change take 165 ns at 1.6 GHz where the plan allowed 60 ns. Shortening them (releasing the clock-loss synchroniser together with the reset synchroniser saves two edges, 40 ns) changes the logic that the model mirrors, so it is left for the lock-time budget of the model bench to decide. Nothing in the logic was changed for this case.

With the logic of commit 7be2f3a (the pump released on the second edge after reset, two cycles of swap hold), the same case runs the plant from before the reset release and raises lock 459 ns after it, and the model alone gives 400 ns for this start. The worst start of the model's sweep at 1.6 GHz is still over the limit, as the note on lock time with the shorter logic cycle counts records.
