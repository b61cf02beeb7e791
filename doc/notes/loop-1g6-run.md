# Loop bench at 1.6 GHz

You run the loop bench at the low end of the clock range with `make loop FCLK=1.6 CORNER=tt`, which passes `--at fclk_ghz=1.6` to `signoff sim`. The bench reads the frequency from `SIGNOFF_FCLK_GHZ` and refuses a value outside 1.6 to 2.4 GHz. It keeps the same run lengths in bus cycles as at 2.4 GHz, because the logic and the pump count in bus cycles, so a run covers 1.5 times as much simulated time.

The bench stopped at 1.6 GHz with a time-step collapse at 385.78 ns (tt, commit 6b193a1, schematic, self-heating off). That run was made again on the same commit and stopped at the same time, with the loop in lock and the pdrx latch deciding from balance. The cause and the 6 ps step cap that removes it are in the note on the latch time step.

With the cap (commit f28481b, schematic, tt, self-heating on) the 1.6 GHz mixer-curve deck ran to its end (140 ns, 479.5 s of CPU, 23468 time points, 47 MB), where the same deck with the 12.5 ps step had stopped at 50.18 ns. It placed ckref 338.2 ps after ckin, the start at vc = 6.9 mV and the mid-curve lock at vc = -25 mV. The boundary run that followed was stopped by hand at 113 ns of its 1406 ns, to leave the machine to the 2.4 GHz run, so no 1.6 GHz loop figures exist yet. At the rate measured on the 2.4 GHz run (16.5 ns of simulated time a core-minute with the 6 ps cap), the full 1.6 GHz bench needs about 85 core-minutes for the boundary run (1406 ns) and 35 for the mid-curve run (575 ns).

## Run on commit f007a94

The bench was run again at 1.6 GHz and tt (`signoff sim --out build/signoff/loop1g6.tt signoff/cowmix.toml loop --corner tt --at fclk_ghz=1.6`, commit f007a94, schematic, self-heating on), before the curve deck was made to wait for the clock path and before the pump capacitor's inner node was preset. It shared the machine with seven other simulations for most of its time. The curve deck took 605 s of CPU and the model's block benches ran beside the loop decks.

The mid-curve run ran to its end (1000 bus cycles, 625 ns). It left turbo at bus cycle 363, raised the lock flag at 523 and made no swap, and its dither over the last 512 bus cycles was 17.86 ps peak to peak. The dither row is set at 2.4 GHz, so this figure is not judged, but it is above the 15 ps that the row allows there.

The boundary run was stopped by signoff's 120-minute limit on the bench at 1182 ns of its 1562 ns, so no boundary figures exist at 1.6 GHz yet. At the rate it ran on the shared machine (about 10 ns of simulated time a minute), the boundary run alone needs about 160 minutes of one core.

## Run on commit 7aa5390

The bench was run again at 1.6 GHz and tt (`signoff sim --out build/signoff/loop1g6.tt signoff/cowmix.toml loop --corner tt --at fclk_ghz=1.6`, schematic, self-heating on) on commit 7aa5390, which carried the redesigned pump that was later taken out of the tree. Its boundary run is 2650 bus cycles (1656 ns) since the step moved to bus cycle 1550. The run shared the machine with a clean-clone CI for its first hour. The mixer curve, the model's block benches at 1.6 GHz (the detector deck now runs through) and the mid-curve run finished, and the boundary run was stopped by the bench's 150-minute limit at 1457 ns, after 95 minutes of CPU for its first 1211 ns. The deck did not collapse anywhere, so the 6 ps cap holds at 1.6 GHz over the whole step response, but no boundary figures exist at 1.6 GHz yet. The boundary run alone needs about 130 minutes of one core at this rate, which leaves the bench no margin under its limit.
