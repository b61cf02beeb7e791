# Whole deck has no DC operating point

The first whole-deck run (the mixer-curve deck, every cell on transistors) stopped before its first time point. ngspice tried dynamic and true gmin stepping, then source stepping, and gave up after about five minutes ("Transient op failed, timestep too small"). Extra gmin, rshunt and more stepping iterations did not help, and neither did replacing all but one block with its behavioural view, because the behavioural latches and comparators have no unique operating point either.

The whole-deck benches now start from zero with `uic` and a 2 ns ramp on every supply, and they measure nothing before the blocks have settled. The pump's control voltage is preset as a difference only (`.ic` of +-vc/2), because a common mode at t = 0, with every supply still at zero, forward-biases the mixers' control pairs and stops the first time point. The pump's diode loads bring the common mode up with the supply while the differential capacitor keeps the preset.
