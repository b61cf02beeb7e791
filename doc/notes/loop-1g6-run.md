# Loop bench at 1.6 GHz

You run the loop bench at the low end of the clock range with `make loop FCLK=1.6 CORNER=tt`, which passes `--at fclk_ghz=1.6` to `signoff sim`. The bench reads the frequency from `SIGNOFF_FCLK_GHZ` and refuses a value outside 1.6 to 2.4 GHz. It keeps the same run lengths in bus cycles as at 2.4 GHz, because the logic and the pump count in bus cycles, so a run covers 1.5 times as much simulated time.

The bench stopped at 1.6 GHz with a time-step collapse at 385.78 ns (tt, commit 6b193a1, schematic, self-heating off). That run was made again on the same commit and stopped at the same time, with the loop in lock and the pdrx latch deciding from balance. The cause and the 6 ps step cap that removes it are in the note on the latch time step.

With the cap (commit f28481b, schematic, tt, self-heating on) the 1.6 GHz mixer-curve deck ran to its end (140 ns, 479.5 s of CPU, 23468 time points, 47 MB), where the same deck with the 12.5 ps step had stopped at 50.18 ns. It placed ckref 338.2 ps after ckin, the start at vc = 6.9 mV and the mid-curve lock at vc = -25 mV. The boundary run that followed was stopped by hand at 113 ns of its 1406 ns, to leave the machine to the 2.4 GHz run, so no 1.6 GHz loop figures exist yet. At the rate measured on the 2.4 GHz run (16.5 ns of simulated time a core-minute with the 6 ps cap), the full 1.6 GHz bench needs about 85 core-minutes for the boundary run (1406 ns) and 35 for the mid-curve run (575 ns).
