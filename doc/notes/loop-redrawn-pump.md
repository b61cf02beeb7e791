# Loop bench on the redrawn pump

The pump with current-source loads and a base-current return (see the pump's redesign note) was run in the closed loop for the first time in a clean-clone `.ci/run` of commit 0aa962a (schematic, 2.4 GHz, self-heating on, empty HOME). The boundary run now steps ckref at bus cycle 1550 and ends at 2650, so that the 512-cycle dither window before the step lies in tracking at ss_hot, where the turbo exit had come at bus cycle 983.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| swaps before, after the step | 1, 1 | 1, 1 | 1, 1 |
| lock_ns | 415.8 | 479.5 | 350.2 |
| turbo exit, lock flag (bus cycle) | 830, 1022 | 983, 1175 | 704, 864 |
| dither, boundary run (ps) | 10.90 | 9.90 | 9.57 |
| dither, mid-curve run (ps) | 13.07 | 11.37 | 12.86 |
| after the step: turbo, swap, tracking (bus cycle) | 1918, 2046, 2398 | 1911, 2071, 2455 | 1920, 2016, 2336 |
| power_mw | 32.25 | 27.70 | 37.84 |
| model_error_pct, as printed | 49.5 | 41.5 | 57.0 |
| CPU of the curve, boundary and mid-curve runs (s) | 847, 5525, 2146 | 796, 5058, 1916 | 978, 6090, 2317 |

Row dither is now met at every corner (at most 13.07 ps against 15 ps). The ss_hot run leaves turbo at bus cycle 983, so its window from 1038 to 1550 is all in tracking. Lock and crossings hold at every corner. Power at tt rose by 1.9 mW against the run of commit ee4b0e3, mostly the sampler's 400 uA tail in the pump.

The model_error_pct printed by that run comes from a model fitted with the pump deck as it was before it waited for the redrawn pump to settle (see the note on the model's pump deck). The same comparison made afterwards on that run's tables, with the model fitted on commit b31c632 at each corner, gives 47.6% at tt, 35.4% at ss_hot and 55.7% at ff_cold (see the note on the model against the transistors).

The run took 141 minutes of wall time for the ff_cold loop on a machine shared with other simulations, and about 142, 130 and 156 core-minutes of ngspice for the three loop benches, against 116, 110 and 132 before. The step 150 bus cycles later and the larger pump explain the rise.

## Headroom, and the cell put back

The same run's headroom bench failed row npn_vbc at every corner with the redesigned pump: 0.709 V at tt, 0.618 V at ss_hot and 0.766 V at ff_cold against 0.3 V, at the control pair of the qbd replica (xtop.xqbd.xq1) and, at 0.45 V, at a mixer's control pair. The headroom deck holds the pump from the supply ramp on and judges the deck from 100 ns, and there vc's common mode was still 2.02, 1.77 and 2.23 V, against qbd collectors at 1.17 to 1.53 V. In the loop decks the common mode rises to 2.0 to 2.3 V over the first 100 to 150 ns and comes down to 1.4 to 1.6 V by 300 ns, so in lock it sits where the control pairs keep their base-collector junctions under the rule, but in a long hold it settles slowly and high (1.55 to 1.66 V at 400 ns in the pump's own start runs). Row npn_vbc had been met with the earlier pump, so the earlier cell was put back in the tree, and the redesign needs a lower common-mode reference, or a common mode that does not rise in hold, before it can return.

The run's other figures for the three corners, above, are therefore of a pump that is not in the tree. Row dither is met with the earlier pump too: the boundary runs of the clean-clone run of commit ee4b0e3 were in tracking from bus cycle 1038 to their step at 1400 at every corner, with 10.96, 10.12 and 9.33 ps peak to peak there, and the run up to the step does not depend on where the step falls.

The loop bench was then run at ss_hot on the tree with the earlier pump back and the step at 1550 (`signoff sim signoff/cowmix.toml loop --corner ss_hot`, commit 1c310c2, schematic). It gave locked 1, crossings 1 (one swap before and one after the step), lock_ns 452.8, dither 11.38 ps (boundary 10.25, mid-curve 11.38), power 26.17 mW and model_error_pct 44.3% with the settled pump deck.
