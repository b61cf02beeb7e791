# Headroom deck stalls with the clock stopped after a 1 us ramp

The stopped deck of the headroom bench now starts from a 1 us supply ramp, with every input and logic level rising with the supply. At tt it stopped several times with "timestep too small" (step 1e-21 s), once in the level-shift diode Q4 of the cml2cmos on I (`xtop.xc2c_i.xq4`) and once in qbd's `xql4`:

| Deck settings | Cells (commit) | Stopped at |
|---|---|---|
| gear, 1 ns steps, 100 Mohm shunt | 734d074 | 1.125 us, 25 ns into turbo |
| the same, gmin 1e-9 (hand run) | 734d074 | 0.915 us, in the ramp |
| the same, rshunt 1e7 (hand run) | 734d074 | 0.741 us, in the ramp |
| gear, 1 ns steps, gmin 1e-10 | 9d5774b | 11.51 us, 11 ns into turbo to the -limit |
| gear, 0.5 ns steps, gmin 1e-10 | 069e8b0 | 11.51 us, 11 ns into turbo to the -limit |
| the same with the cml2cmos diodes' thermal nodes off (hand run) | 069e8b0 | 11.51 us, in `xtop.xqbd.xql4` |
| gear, 0.5 ns steps, gmin 1e-10, one deck for each limit | 56179a3 | 0.863 us, in the ramp |
| the same with the cml2cmos diodes' thermal nodes off (hand run to 1.5 us) | 56179a3 | ran through |

With 0.5 ns steps and gmin 1e-10 the ramp and the first turbo run cleared on the cells of commit 069e8b0 (hand runs to 3 us and 12.5 us, and the bench), but the ramp stalled again on those of commit 56179a3. The stall at 11.51 us moved from one device to another when the first was changed, and came at the moment the second turbo run carried vc through zero, from +26 mV towards the -limit, while the clock was stopped. The likely cause is a CML latch or comparator deciding from balance with steps far longer than its regeneration time, as in the note on the whole deck's 6 ps step cap.

The bench now runs each clock stop in its own deck (stopped+ and stopped-), each with the ramp, the start-up, a turbo run from about 0 mV to its limit and the 10 us stop with the leak outward, so no turbo run starts from the far side of zero. It integrates with gear, 0.5 ns steps at most, a 100 Mohm shunt and gmin 1e-10 (under 0.3 nA at any junction). In these decks the four level-shift diodes of each cml2cmos run with their thermal nodes off (selft=0), as the bias core's transistors already do in their own cell. They are diode-connected and carry under 40 uW each, so neither their headroom nor anything else the bench reads depends on it. cml2cmos itself should carry selft=0 on those diodes, so the decks no longer need to change it.
