# Model curve deck: no operating point with pdrx on ckout

The first curve deck of the model loaded the output buffer with a pdrx instance as well as the receivers' capacitance. ngspice stopped with "Transient op failed, timestep too small" on the quadrature divider, with every node at NaN. The deck now loads ckout with 285 fF a side, the estimate of nine receiver clock inputs and their wire that the outbuf bench uses, and leaves pdrx out. The curve is a phase against vc, so a fixed load on ckout moves it by a constant delay that the model does not use.
