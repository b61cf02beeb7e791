# quadrant: both qbd flags stay asserted after the reset at ss_hot

At ss_hot, qbd holds hi and lo both asserted (about 1.1 V) from the supply ramp until about 51 ns, well past the release of the bench's reset at 35 ns. At tt they have fallen by 32 ns. The sequencer took the stuck flag for the boundary ahead, went back until the flags fell and then approached the first boundary in tracking from vc near zero. At 2.4 GHz that approach took 1.2 us of simulated time, because tracking at ss_hot moves vc at only 0.15 to 0.4 mV/ns. This is why the ss_hot runs on commit d7072c5 simulated 3.1 to 3.2 us against 1.3 to 1.4 us at ff_cold.

The sequencer now arms on the flag ahead only after it has seen that flag released, at least three logic cycles after the FSM's hold drops, so the reset value of the flag synchroniser cannot arm it either.
