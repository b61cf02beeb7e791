# Model detector deck stopped at 1.6 GHz

With the redrawn pump, the detector deck stopped at tt and 1.6 GHz with "timestep too small" at 12.0 ns, in the ck_p follower of pdrx (xdut.xq1), 32 ps into a rising edge of ck. The deck was run alone at tt on the cell of commit 095b9d4 (schematic) to find the cause:

| Variant of the deck | Result |
|---|---|
| as it was | stops at 12.0 ns in xdut.xq1 |
| pump's up inputs on fixed levels, q loaded by 20 fF instead | stops at 18.3 ns in xdut.xq1 |
| vc held by the preset switch for the whole run | stops at 12.0 ns in xdut.xq1 |
| pump on vcc instead of vccl | stops at 12.0 ns in xdut.xq1 |
| no pump, q loaded by 20 fF | runs through |
| no converter, q loaded by 10 fF | runs through |
| q preset by `.ic` | runs through |
| as it was, ss_hot and ff_cold at 1.6 GHz, tt at 2.4 GHz | runs through |

The pump does not cause the failure, because it still occurs with the pump cut off from pdrx. It only changes the step sequence, and the collapse follows whichever step lands badly on a ck edge. The cause was in the deck. pdrx's ck and d inputs were driven through 50 ohm straight from piecewise-linear sources, with no capacitance on the nodes but the followers' junctions, so each 40 ps edge reached the follower's base with sharp corners behind a time constant well under 1 ps. The creep makes it worse, because it walks a corner of d across a corner of ck: the smallest step at the ck edges fell from 160 fs to 4 fs over the creep in every run, including those that ran through. In the top the inputs are nets with wire on them.

The deck now puts 20 fF of wire on each side of ck and d. The 1 ps time constant with the 50 ohm source rounds the corners and leaves the 40 ps edges as they were, and because both pairs are loaded alike, the skew at which the decision flips is unchanged. The tolerances are those of the deck before (trap, reltol=1e-4). The control pairs on vc now work into diodes one Vbe under the supply, as in the pump deck.

Deck runs at tt with the wire loads (schematic) gave an offset of -1.61 ps and a pump delay of 251 ps at 1.6 GHz, and -1.00 ps and 286 ps at 2.4 GHz. The signoff run of commit d7072c5 gave -1.60 and -0.85 ps. Bench `model` on commit 54401a1 ran the deck through at tt, ss_hot and ff_cold at both rates.

The wire loads stay with the earlier pump back in the tree, because the cause was in the deck.
