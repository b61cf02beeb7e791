# pdcp offset after the merge: the sweep opened during the bias start

After the merge, pdcp gave 22.3 ps at tt, 18.7 ps at ss_hot and 0.5 ps at ff_cold (signoff run of commit d7072c5, schematic), where the bench's own branch had given 0.51, 0.00 and -0.50 ps (commit 2d1d38f). Two of the 16 mismatch samples at tt printed no offset. The circuit was not at fault. The bench read its sweep while the merged bias cell was still starting.

## Cause

The merged bias cell settles 45 to 60 ns after the 2 ns supply ramp, where the earlier one took 18 to 32 ns. The bench opened its sweep at cycle 40, which is 18.7 ns. A probe run of the merged bench at tt (commit b183fc6, schematic, run lengthened to 260 cycles, with 0 V current probes in ib0, ib1 and ib3) showed the following sequence:

| Time (ns) | Bias output (uA) | Detector and receiver outputs | Pump |
|---|---|---|---|
| 14 | 13.9 | within 1 mV of zero | idle |
| 22 | 24.1 (peak) | within 1 mV of zero | idle |
| 26 | 23.4 | 12 to 14 mV | idle |
| 34 | 18.3 | 150 mV | vc starts to move |
| 42 to 62 | 20.3 to 20.9 | full swing (240 mV) | common mode settles near 55 ns |

The decisions read from the near-zero outputs changed from 1 to 0 at cycle 45 (-18 ps), and the measure took that change as the receiver's flip. The pump turned at the real flip, near +4 ps, so the offset read 4.04 - (-18.24) = 22.3 ps. At ss_hot the bias output reached 20 uA only at 42 ns and the receivers gave no full-size decision before 48 ns, which is cycle 110 of a sweep that ended at cycle 120. ff_cold starts fastest, which is why it still read 0.5 ps.

The signoff run named only sample 3 of the two samples that printed no offset. Sample 3 (seed 3) was run again on the old deck at commit b183fc6. Its detector gave 0 on every cycle of the old window, also at -12 to -4 ps, where the settled detector of that sample gives 1 (it flips at -3.9 ps in the new window). No flip was found, so no offset was printed.

The tapped latch bases in pdrx are not the cause. With the sweep opened later, the offset is 0.00 ps at tt on the same pdrx.

## Fix

The sweep now opens at cycle 140 (59.9 ns), after the slowest bias start, with ckref 15 ps early, and ends at cycle 198 (+13.8 ps). The run is 200 cycles (85.3 ns). The skew creep keeps its 0.5 ps step. The measure also refuses a sweep that it cannot read, and then prints no offset and names the reason. It requires the following:

- every crossing of ckout and ckref and every reading of the outputs and of vc is found,
- both receivers give decisions of at least 0.1 V when the window opens,
- each receiver's decision starts at 1 and changes exactly once,
- the pump's lowest vc reading lies inside the window, not on its first or last cycle.

tests/test_pdcp.py runs the measure on drawn waveforms with known flips and turns, in both orders, and on each of the refused cases.

A later window at ss_hot (cycle 180, 77 ns, deck of commit be694a4 run by hand with the ss_hot header that signoff writes, schematic) gave the same 0.00 ps. Both flips moved by one step together, so the window at 60 ns is late enough.

## Figures

Runs of `signoff sim signoff/cowmix.toml pdcp` on commit be694a4, schematic. The CPU time is the user time of the `signoff sim` command for one corner, which is one ngspice run.

| Corner | offset_ps | receiver_ps | balance_ps | CPU (s) |
|---|---|---|---|---|
| tt | 0.00 | -0.41 | -0.41 | 152 |
| ss_hot | 0.00 | 2.07 | 2.07 | 151 |
| ff_cold | -0.50 | -0.92 | -1.42 | 161 |

The deck of commit b31f7e4, which only guards two progress lines, gave the same figures at tt (0.00 ps, 150 s of CPU).

At tt with mismatch (16 samples, seeds 1 to 16, -j 2) every sample printed an offset. The mean is 0.00 ps and sigma 3.41 ps, so mean +- 3 sigma spans -10.22 to +10.22 ps against the +-15 ps limit. The 17 runs of that command used 44 min 25 s of CPU, 2.6 min a run.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| offset_ps | 5.49 | 4.49 | -3.00 | -1.01 | 1.50 | 0.00 | 4.00 | -3.00 |

| Sample | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|
| offset_ps | -2.50 | -1.99 | -3.99 | -6.49 | 0.50 | 1.50 | 0.49 | 3.98 |

Sigma is twice the 1.75 ps of the bench's own branch. That earlier figure was read inside the old start-up window and came from 15 samples, so the two do not compare directly.
