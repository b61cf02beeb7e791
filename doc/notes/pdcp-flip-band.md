# pdcp: a receiver without memory changes twice at its threshold

In the clean-clone CI run of commit aec62b9 (schematic) row offset printed no figure at ff_cold. The detector copy's decision went 1, 0, 1, 0 at cycles 166 to 169 (skew -2.16 to -0.69 ps), because pdrx no longer holds its last decision, and the bench refused every sweep with more than one change. In the same run tt sample 12 of row offset_mm stopped at 77.4 ns with "Timestep too small" in the quad of a control-pair load (xqbd.xq17), the failure that the 5 fF wire estimates had cleared on the bias cell without its guard; the guard's two devices reshuffled the seeded mismatch draws.

Changes within 2 cycles (1 ps, the detector-hysteresis budget) now count as one flip, placed at the middle of the band, and a sweep must open on 1 and end on 0. A receiver that changes back after more than 2 cycles still gives no offset. The step is capped at 6 ps, as in the whole deck, below the trapezoidal singular step of a latch deciding from balance.

After the change (`signoff sim -j 8 signoff/cowmix.toml pdcp --corner tt,ss_hot,ff_cold`, schematic): offset 0.505, 0.50 and 0.50 ps at tt, ss_hot and ff_cold, and every one of the 16 samples at each corner measured, with mean +- 3 sigma inside -8.95 to +10.63 ps. The measure's tests on drawn waveforms gained a detector that changes three times within 2 cycles and a receiver that ends on 1.
