# d_cosim bridges halve the time step of the whole deck

ngspice cuts the truncation-error tolerance (trtol) from 7 to 1 as soon as a deck holds an XSPICE device, so the bridges around the logic made every analog node take more time points. The behavioural loop took 300 s with the bridges and the default, and 139 s with `xtrtol=7`, which keeps the analog tolerance. The whole-deck benches set `xtrtol=7` and cap the step at a fiftieth of the bus period, so the edges that the loop measures keep their resolution.
