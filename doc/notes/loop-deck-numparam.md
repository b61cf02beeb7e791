# Loop deck in benches/: two numparam traps

The loop's three runs now come from one deck, `benches/loop.sp`, whose `.param` lines the bench sets for each run. Two things went wrong on the way, both in how ngspice substitutes braces.

A braced expression followed by a product gives a wrong value without an error. In a B source, `v={ck_low + 0} * max(0, min(1, 0.5))` evaluated to 2.2 instead of 1.1, and `v={low} + {high - low} * max(...)` drove the clocks between 2.5 and 4.7 V instead of 2.2 and 2.5 V, so the behavioural loop test found no ckref edges. A brace holding a bare name works, so every value the clock sources need (`ck_swing`, `fall`, `ref_first`) is now a parameter of its own, and the deck says why beside the sources.

An `.ic` whose value is braced stops the run with ".ic syntax error" when its node does not exist, where a plain number on a missing node gives only a warning. The behavioural pump had no capacitor `xc1`, whose inner plate the deck presets, so the behavioural loop test stopped there. beh/cp.sp now holds vc_p on a capacitor with that name, behind 1 ohm as the kit's cap_cmim is.

With both mended, the acquisition deck at tt run to 15 ns from `benches/loop.sp` and from the deck that the bench wrote as a string before (CI run of commit d0c478b, same cells and logic) gave the same waveforms within 5 uV on ckref and 1 nV on vc and ckout, and a ckref with the 30-degree step at cycle 10 had every edge within 1 fs of the old source's. The behavioural loop test passes on the new deck.
