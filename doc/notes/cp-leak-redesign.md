# cp: redesign against the leak

A pump that no longer restores vc through its loads, and that returns the control pairs' base current, was drawn as `cells/cp.sch` on commit c303e81. It met cp_leak and cp_leak_mm on the cp bench and locked the loop at every corner, but it is not the cell in the tree. In the headroom deck, which holds the pump from the supply ramp on, its common mode was still 1.76 to 2.24 V when the deck was judged, and the control pairs of qbd and the mixers were forward biased by up to 0.77 V (see the note on the redrawn pump in the loop). The earlier cell (last changed in commit 32c2e9c) was put back, so the rows it misses stand in the pending list. The redesign's parts are listed below.

| Part | Devices | Purpose |
|---|---|---|
| PMOS current-source loads under common-mode feedback | M35 to M38, M50 to M53, R17, C6, C7 | no restoring conductance; the common mode follows vref, 1 V under vcc |
| tracking and turbo tails dumped to vcc when idle | M25 to M34, gb line M87 to M90 | no idle current on vc, so tail mismatch cannot leak |
| turbo feed-forward | M58 to M69, M83, M84 | 2 x 36 uA into both sides in turbo without hold, so turbo keeps the common mode |
| sampler and return pair | M70 to M82, M85, M86, Q1 to Q4, C8 | the base current of one control device at 400 uA, times three, split by a small pair on vc and returned into the side that draws it |
| standing sinks for the limit shift | M54 to M57, M9, M10 | 6 uA through R13 and R14, long devices so their mismatch stays under 0.5% |

The range limit, the level shifters and the direction quad are those of the earlier cell.

## Attempts

Figures are from the cp bench (`signoff sim signoff/cowmix.toml cp --corner CORNER`), schematic. Leak is the worst of hold and tracking over the seven levels, as a share of the tracking step.

| Attempt | What was tried | Figure |
|---|---|---|
| 0 | cell of commit b183fc6 (diode and cross-coupled loads, idle turbo current on vc) | 44.2% tt, no figure ss_hot (bias current 9.05 uA at 20 ns), 32.4% ff_cold |
| 1 | current-source loads, turbo sinks dumped to vcc, feed-forward with resistor shifters, sampler with a 400 uA tail on the shared ib line | 126% tt. The ib line carried 2 pF and took 150 ns to charge, and the sampler base node settled over about 1 us |
| 2 | sampler tail on its own mirror, 0.6 pF common-mode capacitors, cross-coupled feed-forward shifter | 82% tt. The sampler base node (8u/8u mirror) still took about 1 us |
| 3 | sampler mirror 2u/4u, return mirrors 4u/4u | 84% tt. The return mirrors dropped to zero current on the far side of the tanh and took 100 bus cycles to recover |
| 4 | return mirrors 8u/8u with keep-alive sinks, feed-forward at 34 uA | 126% tt, the return mirrors now took 250 ns to start |
| 5 | steering gates pulled down in hold, against a path from vc_p to vc_n through the floating pump node | 130% tt, no change, so it was removed |
| 6 | return mirrors 4u/4u, 0.3 pF from the sampler base node to gnd | 95% tt. A static run with the pump held and vd forced showed 0.14 uA at +100 mV after 550 ns (3% of the step), so the bench figure was the start, not the leak |
| 7 | bench settles 700 bus cycles before it measures | 5.4% tt, 9.9% ss_hot (no figure: the ib check still read at 20 ns), 4.1% ff_cold |
| 8 | turbo tails on their own mirror line, return mirrors 8u/2u so the return pair does not saturate at ss, ib checked at the end of the settling time | 4.7% tt, 6.9% ss_hot, 3.5% ff_cold, turbo 9 to 15% faster than before |
| 9 | turbo tails and feed-forward at 36 uA, commit 275bab4 | 4.68% tt, 6.93% ss_hot, 3.46% ff_cold, 8.98% mean + 3 sigma over 16 samples at tt |
| 10 | feed-forward fed from the turbo line, commit c303e81 (see cp-start-state.md) | 4.70% tt, 6.95% ss_hot, 3.46% ff_cold, 8.99% mean + 3 sigma over 16 samples at tt (samples 3.29 to 7.36%) |

Attempts 1 to 8 ran in scratch decks that put the SPICE netlist of the cell into the cp bench. In attempt 7 the step after each hold segment started about 10% slow at ss_hot and recovered over 16 bus cycles. The turbo tails' drains jump by 0.45 V when hold toggles, and their gates shared the ib line with the tracking tails, so the kick reached the tracking current. Moving the turbo tails to their own line removed it.

## Results

| cp bench, schematic, commit c303e81 | tt | ss_hot | ff_cold |
|---|---|---|---|
| leak_pct (hold, tracking) | 4.70 (4.70, 3.10) | 6.95 (6.95, 5.53) | 3.46 (3.46, 2.82) |
| leak_pct with 16 samples, mean + 3 sigma | 8.99 | | |
| tracking step at 0 mV, mV a bus cycle | 0.223 | 0.178 | 0.284 |
| turbo up, down, mV a bus cycle at 2.4 GHz | 2.33, -2.40 | 1.65, -1.81 | 3.14, -3.15 |
| drift in hold just after turbo, mV a bus cycle | 0.050 | 0.065 | 0.044 |
| lowest common mode in tracking, turbo, hold after turbo, V | 1.474, 1.481, 1.571 | 1.398, 1.386, 1.476 | 1.525, 1.620, 1.682 |
| lowest common mode at the limit, V | 1.416 | 1.348 | 1.503 |
| limit in turbo, mV | 323, -319 | 291, -301 | 325, -312 |
| limit in tracking, mV | 316, -310 | 305, -310 | 306, -301 |
| supply current of pump and bias cell, mA | 1.05 | 0.92 | 1.22 |

Against the cell of commit b183fc6 on the cp bench as it was before the settling time was added, the tracking step is 2.1% larger at tt, 0.9% at ss_hot and 2.5% at ff_cold. The turbo step is 2% larger at tt, 2% smaller at ss_hot and 6% larger at ff_cold, and the limits move by 15 mV at most. The supply current grows by 0.69 mA at tt, mostly the sampler's 400 uA tail. The drift in hold just after turbo was 0.005 mV a bus cycle before and is now ten times larger, because the common mode settles for about 40 bus cycles after the feed-forward turns off.

The hold leak has a sign. At tt it is +2.3% of a step at 0 mV and rises to +4.7% at +100 mV, so the return slightly exceeds the base current there, while at ss_hot it falls short by a similar amount. A static run with the pump held and vd forced (scratch deck) settles only after several hundred ns, because the control pairs' self-heating changes their base current as vd moves.
