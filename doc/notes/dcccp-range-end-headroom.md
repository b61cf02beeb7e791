# dcccp pump pair at the range end

At the end of its range the DCC integrator's low node keeps falling while the followers hold the pair's bases a Vbe below the clock, so the pair's base-collector junction is forward biased by 0.40 V at ss_hot and 0.43 V at ss_bcs on the dcccp bench (doc/notes/dcccp-runs.md). The headroom bench now runs each integrator into its end on the whole deck: dcc1 through a 30% or 70% input clock, dcc2 through a current between its integrator nodes (doc/notes/headroom-reachable-states.md). With the cell as it is, at ss_hot (commit 81b5168) the pairs' low sides reach 0.37 V (dcc1) and 0.42 V (dcc2) of forward Vbc there. At ff_cold (commit 6b485d5) the high sides see 1.70 V from collector to emitter, in dcc1 while the bus clock is stopped and in dcc2 at -1065 mV.

## Lower bases

The followers' resistors RF1 and RF2 were lengthened from 19.2 to 42 um (about 11 kohm, 0.22 V at 20 uA), which lowers the pair's bases by 0.12 V. On the dcccp bench at tt (commit aacdee7, schematic) every dcccp row stayed met and the pair's Vbc fell from 0.299 to 0.161 V, but the range end moved out from 597 to 861 mV at 200 ns and the slope rose from 3.99 to 5.40 mV/ns.

| Figure at tt | RF 19.2 um | RF 42 um |
|---|---|---|
| slope (mV/ns) | 3.99 | 5.40 |
| output at 200 ns (mV) | 597 | 861 |
| rng_hi asserts at (mV) | 424 | 425 |
| offset (% of duty) | -0.055 | -0.052 |
| pair Vbc at the end (V) | 0.299 | 0.161 |

In the headroom deck at tt with the lower bases (clocked decks of the bench on commit aacdee7's cells), dcc1 stopped at -604 and +604 mV. The pair's low side then sat at 0.122 V of forward Vbc, but its high side saw 1.356 V from collector to emitter, against the 1.3 V rule, so the change was reverted in commit 81b5168.

## What the cell needs

The pair's emitters follow the higher base, a Vbe below it, and dip by about 0.13 V at each clock crossing. So at the end the low side's Vbc and the high side's Vce add up to the integrator's differential output plus a Vbe plus that dip. Both rules hold only while the differential stays below about 1.42 V minus Vbe, which is 0.47 V at ff_cold and 0.64 V at ss_hot. The integrator has no sharp end (doc/notes/dcccp-range-end.md), so no base level meets both rules at every corner. The cell needs a clamp that sets the end of its range inside that bound and tracks Vbe, with the range flags asserting below it (today they assert at 401 mV at ff_cold and 503 mV at ss_hot), and the bases placed so that the clamped low side stays within 0.3 V. A stopped clock steers the pair one way for good, so the clamp must hold there too. This has not been designed.
