# Model curve deck: no operating point with pdrx on ckout

The first curve deck of the model loaded the output buffer with a pdrx instance as well as the receivers' capacitance. ngspice stopped with "Transient op failed, timestep too small" on the quadrature divider, with every node at NaN. The deck now loads ckout with 285 fF a side, the estimate of nine receiver clock inputs and their wire that the outbuf bench uses, and leaves pdrx out. The curve is a phase against vc, so a fixed load on ckout moves it by a constant delay that the model does not use.

## Receiver input stages on ckout

With all four quadrants in the deck, ckout was loaded for a run with the loop deck's receiver load (the clock input stages of the eight data receivers and their 150 fF of wire a side) and one more input stage for pdrx. At ff_cold and 2.4 GHz the deck then took 569 s of one core against 63 s with 285 fF a side, with the same number of time points (bench `model` on commit b3139f7 and the same deck by hand with the capacitors, schematic). The two curves differ by 0.2 ps at most over the 64 levels, the steps at the three swaps of the sweep by 0.02 ps (-0.41, -0.39 and -0.40 ps against -0.39, -0.37 and -0.39 ps), and the mixer delay by 7 ps of 171 ps, which enters the loop latency only. The deck therefore keeps the 285 fF load, so the bench stays within its run-time budget at every corner.
