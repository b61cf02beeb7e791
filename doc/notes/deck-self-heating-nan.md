# Whole deck stops on a NaN temperature with self-heating on

With the npn13G2 thermal node turned back on, the headroom deck at ff_cold stopped at 62 ns with "Timestep too small" in xtop.xc2c_i.xq4, after ngspice reported that the temperature limiting function had received NaN. The device is the lower level-shift diode of the cml2cmos on I, and its voltages were ordinary at the time (0.79 V across it, 40 uA). The gear method stopped the same way at 52 ns in the same device. With `.option reltol=1e-4` the deck runs to its end, so the headroom bench sets that option after the shared transient lines. The run takes about 2.5 times as long as before (12 minutes of one core at ff_cold on a loaded machine, against 4.8). The loop and the other whole-deck benches have not yet been run with self-heating on, and they may need the same option.
