# Clock-path deck stops at the start with self-heating on

With npn13G2 self-heating on, the clock-path deck that starts with its supplies already at their values no longer runs. The bench of commit b183fc6 (gear, pwl clock) stopped at 16.0 ns at tt with "timestep too small" in the receiver load (xrx7.xq10), after ngspice reported that the temperature limiting function had received NaN. With trap and the behavioural clock it stopped at 11.8 ns in the bias core (xbias.xq2), with or without the integrator holds. In both cases every node starts at zero against a full supply.

The deck now ramps the supplies in 2 ns like the whole-deck benches, and every run since has gone through, at all three corners. Because a preset given by `.ic` does not survive that ramp, the integrators are held at their presets by a current that fades out at 35 ns (see the note on the clock-path start and run time).
