# Model: the typed tt and ff_cold plants step backward at a swap

With the logic that qualifies a lock in the gap on one round trip, the model's lock sweep (`modelbench.lock_time` by hand on the typed parameters, commit 7be2f3a, default R, G and L) still finds one false lock in 7680 runs at tt and at ff_cold, at both 1.6 and 2.4 GHz. It is the run with lock 0.25 degrees before the hi boundary, started at 0 degrees with a 50% input, as in the note on the lock flag raised half a period from lock. lock_ns therefore prints the length of the run (2000 ns) at those corners. ss_hot has no false lock.

The typed curves put the two quadrants' phases at the control limit the wrong way round at tt and ff_cold. At the 0/1 boundary, quadrant 0 ends at 90.343 and quadrant 1 starts at 90.281 half-rate degrees at tt, an overlap of 0.062 degrees, and at ff_cold the overlap is 0.126 degrees. At ss_hot quadrant 1 starts 0.086 degrees past the end of quadrant 0, so the swap steps forward. These parameters are the schematic fits of commit 5889022, whose control limit (0.287 V at tt against an assert point of 0.161 V) lies well beyond the weight where the curves meet. A swap there steps backward, and a loop that meets ckref's falling edge inside the overlap swaps back and forth with the same classes as a lock in the gap. No logic can tell the two apart, so the round trip qualifies it.

A run made by hand with `model.simulate` shows the trap directly. The plant is started at 0.98 of the control limit in quadrant 0, with ckref's falling edge in the middle of the 0/1 step (allowing for the detector offset). At tt the flag rises on edge 12 with the output 206.4 ps from ckref, and at ff_cold 205.5 ps from it. At ss_hot the loop leaves the boundary and locks 2.7 ps from ckref. With ckref's rising edge in the same place, every corner locks within 2.7 ps.

This is not a fault of the logic. The typed parameters must be refitted once the pump carries the control limit between the assert point and the meeting weight, and the model's false-lock count must then be 0 over the whole sweep. The logic bench's ping-pong cases run at ss_hot for this reason, and check that its plant steps forward before they start.
