# No lock flag before the step at ss_hot

At ss_hot the loop swapped quadrants, reached tracking at 370 ns and held the output within 2 ps peak to peak of its lock point, but the lock flag rose only at 897 ns, after the reference had stepped at 521 ns, so the row lock is missed there (tt locked at 407 ns). Lock at 15 degrees past the quadrant boundary lies in the bend of the mixer curve, where the phase moves little per millivolt of vc, and more so at 100 C. Between 400 and 500 ns vc dithered over 6.7 mV (about 30 tracking steps) while the output edge moved under 2 ps, so each dither half-period lasted longer than a 32-cycle logic cycle. Whole logic cycles then showed one sign, and lock_detect, which needs six successive cycles with both signs, never qualified. The pump's restoring leak at 100 C, about half a tracking step a bus cycle near 110 mV, lengthens the half-periods further.

lock_detect now counts sign reversals and bounds the one-sign run (R, G and L from the phase-domain model) instead of asking for both signs in every cycle, and the logic bench locks and steps across a boundary with the model's ss_hot parameters. The loop bench at ss_hot has not been run again with this logic, and the pump leak is a separate item.
