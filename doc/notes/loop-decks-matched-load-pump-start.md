# Loop decks with the matched-load pump: start from the supply ramp

The pump and the deck change below are not in the tree. They were brought back on commit 13c190f, with the pump's start-up on commit 1f271f0, and taken out again (see the note on why the matched-load pump stays out). The start runs below are of commit 97233d40, before the start-up.

With the matched-load pump (see the note on the pump's matched diode and cross-coupled loads), the loop bench stopped in its mixer-curve deck at the first time points at tt ("Timestep too small" at 34 fs, trouble with node xtop.xcp.bc_n). This was seen in `signoff sim -j 1 --out build/signoff/loop.tt signoff/cowmix.toml loop --corner tt` on the merge of commit 0542050.

The curve deck drives vc_p and vc_n from ideal sources at 1.45 V plus or minus half the level from time zero, while the supplies ramp from zero over 2 ns with `uic`. The return pair Q3, Q4 has its bases on vc and its collectors on the diode nodes bc_p and bc_n, whose only other paths are hv PMOS devices with their wells on vcc. With vc at 1.45 V and vcc at zero, the base-collector junctions and the PMOS drain junctions are all forward-biased at once, and ngspice finds no first time point. This is the same fault as in the note on the curve deck with the redrawn pump, and the same deck fix applies. The cell itself is not at fault, because on the chip vc is the pump's own node and rises with the supply.

The curve deck scales both vc sources by the supply ramp again, v(vcc_ip) over its final value, so that vc reaches its level together with vcc (commit af3127b). The scaling is finished 2 ns after time zero, long before the first level at 140 ns, so it costs the earlier pump nothing.

The loop's three decks needed no change. They preset vc as a difference around a common mode of zero (`preset_lines`), so no junction is forward-biased at time zero.

## Start runs

Every run below is the schematic. The curve deck at tt ran whole through the loop bench (292.7 s of CPU, no error), and the bench was stopped once it had written its three loop decks. The loop decks were then run by hand from those files to 60 ns. The decks at ss_hot and ff_cold are the tt decks with the corner's header from signoff and the corner's clock and logic levels, so their presets and reference delay come from the tt curve. Common mode and difference of vc in the loop decks, at 5, 20 and 60 ns.

| Deck | Corner | Start | Common mode, V | Difference, mV |
|---|---|---|---|---|
| curve | tt | clean, whole deck to 180 ns | | |
| curve | ss_hot | clean past 89 ns, then stopped | | |
| curve | ff_cold | clean past 60 ns, then stopped | | |
| acquire | tt | clean | 1.70, 1.83, 2.10 | +20.8, +23.8, +19.1 |
| step | tt | clean | 1.70, 1.80, 2.05 | +77.9, +83.0, +72.4 |
| middle | tt | clean | 1.70, 1.82, 2.10 | -24.3, -27.5, -22.2 |
| acquire | ss_hot | clean | 1.58, 1.63, 1.87 | +20.9, +22.3, +19.7 |
| step | ss_hot | clean | 1.58, 1.62, 1.85 | +78.1, +80.7, +73.9 |
| middle | ss_hot | clean | 1.58, 1.63, 1.87 | -24.4, -26.0, -23.0 |
| acquire | ff_cold | clean | 1.83, 2.03, 2.30 | +20.7, +24.8, +17.6 |
| step | ff_cold | clean | 1.83, 1.99, 2.24 | +77.5, +84.8, +69.5 |
| middle | ff_cold | clean | 1.83, 2.03, 2.30 | -24.2, -28.7, -21.0 |

The presets are +21.4 mV (acquire), +80.1 mV (step) and -25.0 mV (middle), and every deck holds its difference within 11 mV over the first 60 ns. Runs of 60 ns took 80 to 116 s of CPU each, one at a time on a shared machine.

## With the start-up

The pump's gate lines now reach their levels within 20 to 30 ns of the bias current, and its return stays off until the tails conduct (see the note on the pump's start). The loop bench at tt ran through on commit 07c6655 and met rows lock_tt, lock, crossing_tt, crossing and dither, with lock at 335.8 ns (see the note on the loop's common mode in turbo). In its three loop decks the common mode of vc was 1.65 to 1.68 V from 5 to 40 ns, before the bias cell had started, 1.37 V at 60 ns and 1.22 to 1.25 V once the loop was locked in tracking, against 2.10 V at 60 ns before the start-up. At ss_hot the same rows are met, but the output loses edges in turbo and row dither printed no figure. The loop at ff_cold was not run on this cell.
