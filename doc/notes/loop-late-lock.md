# Lock came after the phase step

The first transistor loop run at tt (bias as its behavioural view, every other block on transistors) swapped quadrants at 195 ns but flagged lock only at 435 ns, after the reference had already stepped at 417 ns, so the run could not show lock held through the step. About 60 ns pass between vc crossing the boundary detector's assert point and the hold for the swap (the detector's own lag, two synchroniser stages and one class cycle). The pump kept slewing in turbo all that time and carried vc to 464 mV, and after the swap it had to come all the way back through the flat end of the mixer curve.

The pump now limits vc softly near +-300 mV, where the mixers' weights no longer change, and the loop bench steps the reference at bus cycle 1250 and ends at 2300. A run with the unlimited pump and an end at bus cycle 2050 locked at 441 ns and held lock through the step, but it returned to tracking only 13 ns before the end, so the run was lengthened.
