# cp: start of the redesigned pump from the supply ramp

These runs are of the redesigned pump of commit c303e81, which is not the cell in the tree (see the note on the redesign against the leak).

The earlier scratch version of the redesign settled after the 2 ns supply ramp with vc near 0.5 V and left that state only in turbo. Its netlist was never committed, so that state could not be rerun or probed device by device. Its recorded description points at the turbo selectors, which shared the pump node through a second level whose off level sat only 0.45 V below the on level, and at a common-mode loop whose error pairs had too little range. The present cell was drawn so that no such state exists, and the runs below check it.

## Why the cell has no second equilibrium

Every loop in the cell was checked for a state that holds itself.

| State | What the cell does there | Result |
|---|---|---|
| vc common mode low (0.5 V) | the sense devices M50 and M51 are off, so M38 carries the whole 12 uA tail and the loads source up to 2 x 12 uA into each side; with vc under the pump node, M23 and M24 cannot sink, and the control pairs and the return pair are off | vc rises |
| vc common mode near vcc | M50 and M51 take the tail, M38, M37 and the loads turn off, and the 6 uA standing sinks and the saturated control pairs pull vc down | vc falls |
| sampler base node qs_b high or low | M71 pulls it up strongly while it is low, and the sampler's base current pulls it down while it is high | slow, not stuck |
| turbo feed-forward shifter (M83, M84) | a latch, but one side is always pulled down while turbo, turbo_b, hold and hold_b are valid | follows the logic |

The loads have no cross-coupled pair, so there is no differential latch. The base-current return gives positive feedback of the same size as the base current it cancels, so at most it turns the small hold leak anti-restoring (about +5% of a step at +100 mV at tt). No clamp was added, because none of these states needs one, so the start adds no leak.

## Start runs

Scratch decks with the cp bench's loads (three control pairs, bias cell), the 2 ns ramp with `uic`, static up, pol = 0 and the gear held for 400 ns, on the cell of commit c303e81 (schematic). Common mode in V, at 50, 200 and 400 ns.

| Corner | Gear | Start | Common mode | vd at 400 ns |
|---|---|---|---|---|
| tt | hold | ramp | 1.81, 1.75, 1.61 | -3 mV |
| tt | tracking | ramp | 1.74, 1.59, 1.49 | +211 mV, pumping |
| tt | turbo | ramp | 1.73, 1.48, 1.52 | +302 mV, at the limit |
| ss_hot | hold | ramp | 1.60, 1.60, 1.55 | -1 mV |
| ss_hot | tracking | ramp | 1.59, 1.44, 1.42 | +157 mV, pumping |
| ss_hot | turbo | ramp | 1.67, 1.61, 1.38 | +306 mV, at the limit |
| ff_cold | hold | ramp | 2.07, 1.84, 1.66 | -7 mV |
| ff_cold | tracking | ramp | 1.92, 1.69, 1.57 | +276 mV, pumping |
| ff_cold | turbo | ramp | 1.92, 1.50, 1.64 | +306 mV, at the limit |
| ss_hot | hold | vc preset to 0.5 V | 1.63, 1.59, 1.52 | -202 mV |
| ss_hot | tracking | vc preset to 0.5 V | 1.61, 1.42, 1.43 | -51 mV, pumping |
| ss_hot | turbo | vc preset to 0.5 V | 1.62, 1.54, 1.45 | +308 mV, at the limit |

The ramp rows in hold and tracking and the ss_hot turbo ramp row were run on commit 275bab4, whose cell differs from c303e81 only in the line that feeds the turbo feed-forward. A preset of 2.3 V on both sides could not be run, because ngspice finds no initial time point with vc above a supply that starts at zero.

The start is slow rather than stuck. In hold the common mode comes down over about 300 ns, because the standing sinks' gate line (M57, M9, M10, long devices for matching) is charged by 6 uA and reaches its level after about 150 ns, and the sampler base node follows its base current. That is why the cp bench waits 700 bus cycles before it measures. On commit 275bab4 the feed-forward sources came from ib and rose before the turbo tails, whose own line is slower, and in turbo the common mode reached 2.38 V at tt and 2.60 V at ff_cold at 50 ns. Feeding the feed-forward from the turbo line brought that to 1.73 and 1.92 V.
