# cp: why the matched-load pump stays out of the tree

The matched-load pump with its start-up and hold clamp (`cells/cp.sch` of commit 07c6655) meets rows cp_leak (5.44, 6.46 and 6.40% at tt, ss_hot and ff_cold), cp_leak_mm (8.91% over 16 samples at tt), offset and offset_mm on its own benches. It was merged with the mixer whose idle slot leads, the clamped dcccp and the typed plant on a staging branch, and three rows that are met with the earlier pump broke there, so the pump in the tree is still the earlier one and rows cp_leak and cp_leak_mm stay missed.

| Row | Run on the staging branch (schematic) | Figure | Cause |
|---|---|---|---|
| npn_vbc | headroom bench at ss_hot, vc held at 60 mV, on commit 78924a0 with commits 58e1540 (mixer and replica) and 975af3d (pump) merged | 0.308 V at xtop.xcp.xq3 | the return pair's base sits on vc and its collector on the return's diode node, 8 mV too low at ss_hot |
| dither | loop bench at ss_hot, on commit 78924a0 with commits 6e99822 (mixer and replica), 954c811 (pump), 556e6f0 (dcccp and clkamp) and 7ee99ac (typed plant) merged | not printed | after lock at 289.5 ns a one-sign run longer than G (7) sent the gear back to turbo, the loop swapped again at 489.5 ns and left turbo at 582.8 ns, so the last 512 bus cycles were not all in tracking; the common mode of vc fell from 1.46 to 0.80 V in that turbo run |
| false_locks, lock_time | model bench at ss_hot and 1.6 GHz, on commit 78924a0 with commits 6ced5ba, 07c6655 and 7ee99ac merged | not printed | the model's pump deck reads a turbo limit of 140 mV, below the replica's 217 mV assert point, so the step case makes no swap and the bench stops |

At 2.4 GHz on that merge the model asked for R, G and L of 14, 27 and 47 at tt and 15, 16 and 32 at ss_hot, and with those it locked within 387 ns (tt) and 427 ns (ss_hot) over the whole sweep, against 520 and 2000 ns with the defaults of 6, 7 and 30. The pump therefore carries the lock-time row once three things are mended: a feed-forward that follows the turbo tails, so the common mode holds in turbo (see the note on the loop's common mode in turbo), a return pair whose collectors sit higher, and a turbo limit that stays past the assert point at 1.6 GHz. The defaults of R, G and L then follow the model.
