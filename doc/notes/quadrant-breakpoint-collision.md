# quadrant: two digital clocks stopped the run at one instant

The quadrant bench first stopped with "timestep too small" at exactly 60.209 ns at tt, each time in a commutator npn13G2 of mixer A, whatever the reset time, the integration method or the shunt option. The bench caps the time step through the events of a gated digital clock at 12 times the bus rate, and that clock and the bus clock were two separate d_osc instances started in phase. Their edges drifted apart by rounding until two break points lay closer than the smallest allowed step. The step clock now starts a quarter of its own period away from the bus edges, so its break points never meet the bus clock's.

The same bench later stopped in a qdiv transistor on the last falling clock edge of a measuring window, because the step cap was lifted at that edge and the next step, a whole half period long, left the latch with no converged solution. The fine step cap now lasts four logic cycles past the last bus clock edge.
