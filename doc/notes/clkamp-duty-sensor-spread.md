# Duty-sensor thresholds spread and left their input range

The first duty sensor compared the averaged sensor nodes in npn preamps with a gain near 5, shifted them down by 1 V through rhigh resistors with 1u/1u sinks, and decided in 1.2 V comparators. The shift's current mismatch alone moved the trip point by about 17 mV at one sigma against a sensor slope of 4.1 mV per % of duty, so the 6.5% thresholds spread over 0 to 16%. The shift current came from vbg over rppd and flowed through rhigh, so with ss transistors, bcs passives and 100 C the comparator input moved out of range and duty_hi stuck high.

The sensor now works as follows. The sensor pair is fully switched by the input clock, and each collector is averaged by 0.8 pF to vcc, so the collector no longer swings and the load drop can be raised to 0.42 V (Vbc stays under 0.3 V up to 60% duty). The tap at 0.77 of each load sets the thresholds at 56.5% and 43.5% from a resistor ratio alone, and the slope is about 7.4 mV per % of duty. A large hv NMOS pair (40u/2u) and a second pair (20u/2u) with rppd loads give a gain near 30 ahead of every other offset. The shift to the 1.2 V comparator is an rppd resistor carrying a mirror of ib, which the bias cell sets as vbg over rppd, so the 1.25 V drop tracks its own current at every corner.

## Offset budget

One sigma, in % of duty, from the kit's mismatch coefficients:

| Part | Input offset | Duty |
|---|---|---|
| sensor loads (rppd 4 um wide) | 0.3 mV | 0.04% |
| first gain pair (hv NMOS 40u/2u) | 1.1 mV | 0.15% |
| second gain pair, referred through a gain of 7 | 0.2 mV | 0.03% |
| shift sinks (10u/5u, 1% of 20 uA over 65 kOhm), through a gain of 28 | 0.4 mV | 0.06% |
| 1.2 V comparator | 0.2 mV | 0.03% |
| total | 1.3 mV | 0.17% (0.52% at 3 sigma) |

That leaves about 0.5% of duty for the spread over corners within the +-1% window.

## Results

Thresholds from the clkamp testbench on the schematic of commit 58cf152, duty ramped at 0.2% per ns, each the mean of the set and clear points, in % of input duty. The tt run used a 10 ps step and the others the 20 ps step of commit c6e779e; ss_bcs and ff_wcs ran through the crossing configuration.

| Corner | hi, 2.4 GHz | lo, 2.4 GHz | hi, 1.6 GHz | lo, 1.6 GHz |
|---|---|---|---|---|
| tt | 56.49 | 43.52 | 56.48 | |
| ss_hot | 56.40 | 43.60 | 56.47 | |
| ff_cold | 56.70 | 43.29 | 56.69 | 43.31 |
| ss_bcs (crossing) | 56.36 | 43.64 | 56.41 | |
| ff_wcs (crossing) | 56.69 | 43.31 | 56.75 | 43.25 |

Empty cells were not kept from those runs. At every corner and both clock rates the flags are set at 42% and 58% and clear at 45% and 55%.
