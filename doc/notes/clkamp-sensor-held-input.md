# clkamp: duty-sensor pair with the input held

The duty sensor's pair Q5 and Q6 takes its bases straight from ckin, and each collector load is averaged by a capacitor to vcc. With the bus clock running at 50% the averaged collector sits half the load drop below vcc. With the input held at one level, as when the bus clock stops, the conducting side carries the whole tail, its collector falls by the full drop, and its base stays at the input's high level. The headroom bench found Q5 at 0.454 V of forward Vbc in the stopped deck at tt (commit 6b485d5 and again on commit 734d074), and 0.32 V with a 30% or 70% input in the clocked decks.

The load was sized for a drop of 0.42 V at full duty, to give the preamps 7.4 mV per % of duty. Both loads are now 0.6 of their old length (RSP1 and RSN1 29.8 um, RSP2 and RSN2 8.8 um, still 4 um wide), which sets the full drop near 0.26 V. The tap stays at 0.77 of the load, so the thresholds are set by the same ratio and do not move. The sensor slope falls to about 4.4 mV per % of duty, so each offset after the sensor weighs 1.7 times more in duty than in the budget of the note on the sensor's spread, about 0.29% at one sigma in all.

## Results

Schematic run of the clkamp bench on commit 9d5774b (`signoff sim -j 1 signoff/cowmix.toml clkamp --corner tt`), thresholds in % of input duty:

| Figure | Before (commit 58cf152) | After |
|---|---|---|
| duty_hi threshold, 2.4 GHz | 56.49 | 56.45 |
| duty_lo threshold, 2.4 GHz | 43.52 | 43.55 |
| duty_hi threshold, 1.6 GHz | 56.48 | 56.51 |
| duty_lo threshold, 1.6 GHz | | 43.49 |
| flags at 42%, 45%, 55%, 58% | set, clear, clear, set | set, clear, clear, set |
| output high-time shift at dcc -250 and +250 mV (ps) | about 45 | 44.8, -44.8 |

CLKAMP_CORNERS

The mismatch spread of the thresholds (8 samples in the README, 0.33 and 0.38% at one sigma) was not run again with the smaller drop.
