# Loop with the matched-load pump: common mode in turbo

The loop bench was run at tt on the matched-load pump with its start-up and hold clamp (`signoff sim -j 1 --out build/signoff/loop.tt signoff/cowmix.toml loop --corner tt`, commit 07c6655, schematic, 2.4 GHz). Rows lock_tt, lock, crossing_tt, crossing and dither are met. Row model_step printed no figure, because the output clock lost edges after the step.

| Figure | tt |
|---|---|
| locked, acquisition held | 1, 1 |
| swaps before, after the step | 1, 1 |
| lock_ns | 335.8 |
| lock after the step, ns | 82.5 |
| dither, boundary run, mid-curve run (ps) | 1.49, 5.26 |
| power_mw | 31.67 |
| CPU of the acquisition, step and mid-curve runs (s) | 1376, 1636, 864 |

Row power_stretch (at most 25 mW) is missed at 31.67 mW, as with the earlier pump.

## Edges lost at the end of turbo

In the step run the output clock stopped for 1.72 ns, four bus cycles, from 573.4 ns, just as the gear left turbo after the swap, while the lock flag was still high. The mid-curve run lost one edge (a gap of 788 ps) at 147.4 ns, also at the end of a turbo run. At both points the common mode of vc was at its lowest, 0.70 and 0.735 V, and the output swing collapsed from 0.28 V to under 0.1 V. The acquisition run's common mode reached 0.706 V in turbo and its output kept every edge.

The common mode moves a long way in turbo. In the step run it rose from 1.24 to 1.77 V within 5 ns of turbo's start, fell to 0.79 to 0.84 V after 30 to 50 ns of turbo, and dipped again to 0.70 V as turbo ended, before it came back to 1.22 V over about 40 ns of tracking. The turbo tails sink 264 uA while the feed-forward gives 200 uA, so in a long turbo run the diode loads carry 64 uA more than in tracking and pull the common mode down to about 0.8 V at tt. The feed-forward reaches vc at once and the tails' pull on the common mode comes later, which makes the rise at turbo's start, and the feed-forward stops before the tails leave the pump, which makes the dip at its end. The cp bench shows the same (lowest common mode 1.00 V in 30 cycles of turbo and 0.73 V at the limit, commit 07c6655), but its turbo segments are short. At 0.7 V the control pairs' emitters sit near ground, so their tails lose their headroom and the mixers' weights, and with them the output, collapse.

In the same run vd reached 418 mV in turbo after the step, past the turbo limit of 349 mV on the cp bench, while the common mode was falling from 1.8 V.

One attempt was made on the cp bench (scratch decks, commit 07c6655 with M63 at 31 units, a feed-forward of 124 uA a side). The lowest common mode in turbo rose from 1.00 to 1.24 V at tt and from 0.82 to 1.09 V at ss_hot, but the mean common mode in turbo rose by 550 mV at tt and 309 mV at ss_hot, and the turbo limit moved out to 409 and -419 mV at tt, so it was not kept. With diode loads alone the common mode in turbo rests on the small difference of two large currents, 264 uA of tails against the feed-forward, and no fixed ratio holds it near its tracking level. The fix belongs in the pump: a feed-forward that follows the tails' own current and switches in step with them on entry and exit, or a common-mode path that takes the difference in turbo. That was not done here. 

## ss_hot

The loop bench at ss_hot on the same commit (`signoff sim -j 1 --out build/signoff/loop.ss_hot signoff/cowmix.toml loop --corner ss_hot`) met rows lock_tt, lock, crossing_tt and crossing, with lock at 319.5 ns, lock 106.2 ns after the step, one swap before and one after the step, and 27.26 mW. Row dither printed no figure and row model_step none either.

The loss of edges is worse there. In turbo the common mode sat at 0.55 to 0.65 V, and the output clock stopped for up to 9.4 ns at a time: gaps of 5.0, 9.2 and 7.9 ns between 165 and 190 ns and of 1.5 and 4.2 ns at 263 ns in the acquisition run, and gaps of 1.7 to 9.4 ns between 490 and 585 ns in the step run, with the lowest common mode at 0.46 V. In the acquisition run the gear went back to turbo at about 455 ns with the lock flag high, the output stopped for 6.7 ns at 476 ns, and the common mode came back to 1.08 V only at 520 ns, so the boundary run had no settled window for the dither. The mid-curve run gave 2.85 ps of dither. The loop at ff_cold was not run on this cell.

