# Model pump deck read the pump before it settled

With the pump redrawn with current-source loads under common-mode feedback, the model's pump deck gave a tracking step of 0.2206 mV, a turbo step of 2.327 mV, an offset of +1.2% of a step and a drift in hold of 10.5% of a step at +80 mV (tt, 2.4 GHz, schematic, cell of commit 095b9d4). The deck read its tracking slopes 31 to 66 cycles after the pump left hold, its turbo slopes 4 to 39 cycles after the change from tracking, and its drift from 12 cycles after each preset. The common mode of vc moves by 0.14 V over about 100 bus cycles when the pump leaves hold and by 0.2 V when it enters turbo, and the tracking step was still rising by 0.4% a cycle in its window.

The deck now holds vc with the preset switch in each gear before it reads that gear (100 cycles in tracking, 48 in turbo, 40 before the hold timing, 60 at the first hold level and 24 at each other), skips 8 cycles after each change of direction, and reads the turbo slopes across 0 mV. The schedule is in the model description. A second fault showed in the same runs. The control pairs on vc had their collectors on vccl, about 1.85 V of Vce, while the mixers' control pairs work into the upper quads one Vbe under the supply. Their base current was therefore smaller than the one that the pump's sampler copies and returns, and the drift in hold came out four times too large. The pairs now work into diodes as in the cp bench.

Runs at tt and 2.4 GHz on the same cell, schematic. The first two rows are deck runs by hand, the first on commit 095b9d4 and the second with a first version of the settled schedule (4 cycles skipped after each change of direction). The last row is from bench `model` on commit 54401a1.

| Deck | Tracking step, mV | Turbo step, mV | Offset, % of a step | Drift in hold at -80, 0, +80 mV, % of a step |
|---|---|---|---|---|
| earlier schedule, collectors on vccl | 0.2206 | 2.327 | +1.2 | -11.1, -1.1, +10.5 |
| settled schedule, collectors on vccl | 0.2235 | 2.369 | +1.2 | -13.5, +0.1, +12.7 |
| settled schedule, collectors on diodes | 0.2228 | 2.369 | +0.2 | -2.6, +0.3, +3.2 |

Over each window of the last run the tracking and turbo steps varied by less than 0.5%, and the drift at +80 mV by 10% of its value, which is 3% of a step. The cp bench gives 0.223 mV and a turbo step of 2.33 and -2.40 mV (mean 2.365 mV) at tt, so the tracking step agrees within 0.1% and the turbo mean within 0.2%. The split between up and down was not traced. The cp bench reads its turbo slopes within 30 cycles of a gear change with a preset 2 cycles before the window. At the other corners the bench gave 0.1774 and 1.748 mV at ss_hot and 0.2849 and 3.128 mV at ff_cold, against 0.178 and 0.284 mV and turbo means of 1.73 and 3.145 mV on the cp bench. The cp bench's drift in hold at tt is +2.3% of a step at 0 mV and +4.7% at +100 mV, against +0.3% and +3.2% (at +80 mV) here. Both have the same sign, and the cp bench enters each hold level from tracking at that level, where the deck steps from the level before.

The redesigned pump is not the cell in the tree any more (see the note on the redesign against the leak). The settled schedule and the diode loads stay, because they measure any pump as the loop loads it. On the earlier cell, the deck's figures at tt, ss_hot and ff_cold are in the note on the model.
