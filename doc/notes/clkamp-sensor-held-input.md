# clkamp: duty-sensor pair with the input held

The duty sensor's pair Q5 and Q6 takes its bases straight from ckin, and each collector load is averaged by a capacitor to vcc. With the bus clock running at 50% the averaged collector sits half the load drop below vcc. With the input held at one level, as when the bus clock stops, the conducting side carries the whole tail, its collector falls by the full drop, and its base stays at the input's high level. The headroom bench found Q5 at 0.454 V of forward Vbc in the stopped deck at tt (commit 6b485d5 and again on commit 734d074), and 0.32 V with a 30% or 70% input in the clocked decks.

The load was sized for a drop of 0.42 V at full duty, to give the preamps 7.4 mV per % of duty. Both loads are now 0.6 of their old length (RSP1 and RSN1 29.8 um, RSP2 and RSN2 8.8 um, still 4 um wide), which sets the full drop near 0.26 V. The tap stays at 0.77 of the load, so the thresholds are set by the same ratio and do not move. The sensor slope falls to about 4.4 mV per % of duty, so each offset after the sensor weighs 1.7 times more in duty than in the budget of the note on the sensor's spread, about 0.29% at one sigma in all.

## Results

Schematic run of the clkamp bench at tt on commit 9d5774b (`signoff sim -j 1 signoff/cowmix.toml clkamp --corner tt`), thresholds in % of input duty:

| Figure | Before (commit 58cf152) | After |
|---|---|---|
| duty_hi threshold, 2.4 GHz | 56.49 | 56.45 |
| duty_lo threshold, 2.4 GHz | 43.52 | 43.55 |
| duty_hi threshold, 1.6 GHz | 56.48 | 56.51 |
| duty_lo threshold, 1.6 GHz | | 43.49 |
| flags at 42%, 45%, 55%, 58% | set, clear, clear, set | set, clear, clear, set |
| output high-time shift at dcc -250 and +250 mV (ps) | about 45 | 44.8, -44.8 |

The same bench at ss_hot and ff_cold on commit 13d0ceb (whose clkamp is that of commit 9d5774b), against the figures of the note on the sensor's spread:

| Figure | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| duty_hi threshold, 2.4 GHz | 56.40 | 56.39 | 56.70 | 56.86 |
| duty_lo threshold, 2.4 GHz | 43.60 | 43.61 | 43.29 | 43.14 |
| duty_hi threshold, 1.6 GHz | 56.47 | 56.48 | 56.69 | 56.84 |
| duty_lo threshold, 1.6 GHz | | 43.52 | 43.31 | 43.16 |
| output high-time shift at dcc -250 and +250 mV (ps) | | 48.9, -48.9 | 41 | 37.7, -37.1 |

The flags are set at 42% and 58% and clear at 45% and 55% at every corner and both clock rates. At ff_cold the thresholds moved out by 0.15% of duty, as the comparator offsets now weigh more. The high-time shift at ff_cold is 37.7 ps against the 41 ps of the note on the DCC range, which was measured on an earlier cell; it still covers the 35 ps that a 45% input at 1.6 GHz needs. The headroom bench on commit 13d0ceb finds clkamp within 0.29 V of forward Vbc at tt and ss_hot (0.284 V in Q3, the second stage, at tt).

The mismatch spread of the thresholds (8 samples in the README, 0.33 and 0.38% at one sigma) was not run again with the smaller drop.
