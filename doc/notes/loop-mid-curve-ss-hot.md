# Mid-curve run at ss_hot placed in quadrant 1

The mid-curve run of the loop bench places ckref at the delay of the mixer curve's steepest step in quadrant 0 and presets vc there. At ss_hot (commit 18f2c3d, schematic, 2.4 GHz) it did not lock in its 1000 bus cycles. Turbo drove vc from -9 mV to the end of quadrant 0 (+309 mV), the logic swapped at bus cycle 631, and turbo brought vc back to about 85 mV in quadrant 1, where tracking began only at cycle 983.

The cause was the curve deck. It held vc at each level after an 80 ns power-up, but at ss_hot ckout has no swing until 85.7 ns after the supply ramp (61.5 ns at tt, 46.3 ns at ff_cold). The levels at -100 and -50 mV were read from zero crossings of an output under 1 mV, as 8.7 and 41.0 ps after ckin. The steepest step then lay between -50 and 0 mV, and ckref was placed 31.6 ps before ckin, which is 9.6 ps past the 0/1 boundary (41.2 ps before ckin) and so inside quadrant 1. In the loop, ckout led ckref by 100 ps at the preset, and the pump slewed the whole of quadrant 0 to reach it. The detector, the common mode of vc and the curve shape were not the cause. Common mode in the loop is 1.375 V at ss_hot against 1.45 V in the curve deck, but it is 1.495 V at tt and 1.644 V at ff_cold, and both of those corners locked within 7 mV of the planned vc.

The curve was not settled at the other corners either. After ckout starts, its delay creeps by 15 to 20 ps over the first 40 ns with vc held, and at tt it still moved 8.1 ps in the last 10 ns before the first level. A second fault showed once the power-up was longer: at ss_hot the -50 mV level lies 0.2 ps from half a period, its two edges wrapped to +208 and -208 ps, and their plain mean of 0 ps read as a 208 ps jump.

The curve deck now powers up for 140 ns. The reduction fails on a level whose output does not swing 150 mV either way, and when the delay moved more than 3 ps over the last 10 ns of the power-up, and it averages each level around its first edge.

| Delay past the 0/1 boundary in quadrant 0 (ps) | -100 mV | -50 mV | 0 mV | 50 mV | 100 mV | 150 mV |
|---|---|---|---|---|---|---|
| ss_hot, 80 ns power-up (old) | 49.9 | 82.2 | -63.0 | -20.8 | -3.4 | 1.0 |
| ss_hot, 140 ns power-up | -194.3 | -157.6 | -75.6 | -31.2 | -9.6 | -2.4 |
| tt, 80 ns power-up (old) | -196.9 | -173.6 | -70.1 | -20.8 | -3.2 | 0.0 |

With the change the ss_hot curve places the mid-curve ckref 116.6 ps before the 0/1 boundary, at the step from -50 to 0 mV, and the mid-curve run locks there without a swap, 2.7 mV from the planned vc (commit cabd2f9, schematic, self-heating on, the curve and mid-curve decks run alone through the bench's own functions with the ss_hot header and cell netlist that signoff writes for the loop bench). Turbo ended at bus cycle 470.5 and the lock flag rose at cycle 630.5, 252.8 ns after reset. Over the last 512 bus cycles vc stayed between -30.7 and -24.7 mV and ckout between -6.7 and +4.7 ps of ckref, a dither of 11.47 ps peak to peak. The curve deck took 775 s of CPU at ss_hot, against 450 s with the 80 ns power-up, and the mid-curve deck 1857 s. The new curve deck also passes its checks at tt and ff_cold (792 and 911 s of CPU), where the delay moved 0.2 and under 0.1 ps over the last 10 ns of the power-up (0.8 ps at ss_hot) and the mid-curve ckref moved 6.0 and 2.2 ps earlier than with the old curve. The boundary runs and the tt and ff_cold mid-curve runs have not been made again with it.

## Preset of vc

The loop decks preset vc with `.ic` on vc_p and vc_n under `uic`. The pump's 7.7 pF capacitor is the kit's cap_cmim, whose capacitor sits behind a 55 mohm resistor on an internal node that starts at 0 V, so it holds half the preset. Every loop run so far started at half its planned vc (-12.4 mV for -25 mV, 6.4 mV for 12.9 mV at ss_hot, the same at tt and ff_cold). The mid-curve runs at tt and ff_cold still locked, because -12 mV puts ckout only about 35 ps from ckref there. With the internal node added to the `.ic` line (`v(xtop.xcp.xc1.1)` at the value of vc_p), a 0.3 ns run of the ss_hot mid-curve deck started at -24.95 mV, against -12.54 mV without it. The loop decks now preset that node too.

## Turbo after the swap at ss_hot

Between bus cycles 896 and 983 of the old run vc was not still. It ran a triangle from 73.6 to 100.3 mV with a period of 32 bus cycles, and ckout stayed within -7.4 to +6.0 ps of ckref, so the loop had reached its lock point in turbo near cycle 876. The period equals the logic clock's, so vc sampled once a logic cycle looks flat. vc turns 7 to 8 bus cycles after the skew crosses the detector's threshold, and twice that delay times the turbo step of 1.7 mV a bus cycle gives the 27 mV swing.

Turbo ended at bus cycle 982.5, 100 to 107 bus cycles after the detector first reversed. The skew crossed the detector's threshold at cycle 876 and vc turned at 883, and the table does not show on which side of the 7-cycle delay pd itself changed. The logic clock edges fell at cycles 886.5, 918.5, 950.5 and 982.5. pd_capture gathered the first class with both signs up to the edge at 886.5, its three synchroniser stages delivered it after the edge at 950.5, and gear registered tracking on the edge at 982.5. The logic therefore leaves turbo 3 to 4 logic cycles (96 to 128 bus cycles at 2.4 GHz) after the first reversal, and the pump dithers in turbo over that time.
