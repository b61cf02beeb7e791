# dcccp: bench runs of the npn-pair integrator

These are schematic runs of the dcccp bench with the cell of commit 1bedd61 (`signoff sim signoff/cowmix.toml dcccp --corner CORNER`, and `benches/crossings.toml` for the crossing corners). The slope is taken from 10 to 40 ns of a 55% clock at 2.4 GHz, the common mode before the clock starts, the end as the differential output after 200 ns, and each flag's level where it first asserts. The offset is the duty the integrator reads at a 50% input, from the settled outputs at 50% and 51% (the dcccp_offset bench holds the same measure for mismatch samples).

| Corner | slope (mV/ns) | cm (V) | output at 200 ns (mV) | rng_hi at (mV) | rng_lo at (mV) | flags at 55% / 45% | stray flags | gain (mV/%) | offset (% of duty) | pair Vbc max (V) | icc (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.99 | 1.502 | 597 | 424 | -424 | 1 / 1 | 0 / 0 | 151 | -0.055 | 0.299 | 0.143 |
| ss_hot | 3.92 | 1.374 | 623 | 503 | -503 | 1 / 1 | 0 / 0 | 173 | +0.056 | 0.403 | 0.142 |
| ff_cold | 4.27 | 1.638 | 618 | 401 | -401 | 1 / 1 | 0 / 0 | 130 | -0.004 | 0.230 | 0.145 |
| ss_bcs (crossing) | 4.67 | 1.374 | 699 | 522 | -522 | 1 / 1 | 0 / 0 | 178 | -0.002 | 0.428 | 0.142 |
| ff_wcs (crossing) | 3.44 | 1.632 | 540 | 380 | -380 | 1 / 1 | 0 / 0 | 128 | +0.054 | 0.208 | 0.145 |

Over 8 mismatch samples at tt the offset has a mean of +0.17% and a sigma of 0.50% of duty (doc/notes/dcccp-offset-latch.md).

Both flags assert at every corner, with wcs passives at 0 C (ff_wcs) too, and neither asserts on the wrong side. The pump pair's base-collector junction is forward biased by up to 0.43 V at ss_bcs, 0.40 V at ss_hot and 0.30 V at tt. This happens at the range end, where the low side of the integrator keeps falling while the follower holds the pair's base a Vbe below the clock. It breaks the 0.3 V rule at ss_hot and ss_bcs. A larger follower resistor (RF1, RF2) lowers the bases further, but it leaves the pump tail less headroom at ss and 0 C, and it has not been tried.
