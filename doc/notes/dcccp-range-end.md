# Integrator range has no sharp end

The differential output of the DCC charge pump does not stop at a fixed voltage. It slows down as the pump pair enters triode, and still creeps after 160 ns (451 mV at tt, 346 mV at ss_hot, more than 469 mV at ff_cold). The range flags use a fixed threshold, set by a 30 kohm rhigh difference at 10 uA in the level shifts, so rng_hi is asserted at 349 mV at tt, 331 mV at ss_hot and 305 mV at ff_cold. That is not within 10% of the end at every corner. A clamp that sets the end, or a threshold that tracks it, is still needed. With a 120 ns run, ss_hot did not reach the flag, so the testbench runs for 160 ns.
