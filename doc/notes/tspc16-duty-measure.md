# tspc16: duty from a comparison vector

The first bench took the duty as `meas avg` of `v(out) > half` and printed 59.4% at tt. The waveform showed a duty of 49.6% (from edge times, and from a time-weighted average of the same data outside ngspice). The cause inside ngspice was not traced.

The bench now measures duty from edge times. It takes the high time of the first and the sixth output periods after power-up and divides their mean by the output period. Until the cause is known, avoid `meas avg` on a vector that you built with `let`.
