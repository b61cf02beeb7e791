# qbd: timestep failure at the hysteresis step

When hi or lo switched the 80 uA hysteresis current onto the reference node in a few tens of ps, ngspice stopped with "timestep too small" on the replica transistor Q1, at different corners depending on the maximum step. A 100k rhigh resistor in series with the gate of each step switch spreads the step over about 2 ns, and the bench now runs at every corner with a 2 ns step cap.
