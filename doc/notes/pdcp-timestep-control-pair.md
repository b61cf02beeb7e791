# pdcp: time step in a control-pair load

After two devices were added to pdrx, the pdcp bench at tt with 16 mismatch samples stopped with "timestep too small" in three samples (3, 11 and 16) at 73.7 to 80.4 ns. Each stopped in xq17 of the control pair that stands for the boundary detector's load on vc, the diode-connected device on the quad emitter ey. The note "pdcp: definition of the static sampling offset" records the same failure in sample 12 of an earlier run, so the bench was marginal before, and the new devices only changed which samples are drawn.

The quad emitters ex and ey in the bench's control pair carried no capacitance besides the junctions. In the mixer they are wired nodes. Both now carry a 5 fF cparasitic wire estimate. Sample 3, run again by hand with the wire, gave -3.49 ps, and the whole set of 16 samples then ran to its end. The nominal offset at tt is 0.50 ps with and without the wire.
