# qbd: thresholds moved back to 0.25% and 0.5%

The replica asserted hi at 0.123% and released it at 0.251% of slot X's weight, half of the planned points, to leave room for the replica-to-mixer offset. That left almost no room between the assert point and the weight at which the two quadrants' curves meet, which must hold the pump's control limit. The sense resistors R2 and R4 were shortened from 38.5 um to 19.6 um (about 390 times the reference resistor), so hi now asserts below 0.25% and releases above 0.5% as planned.

The qbd bench's fast ramp now runs at 10 mV/ns, the turbo slew that the lock budget counts on. At 5 mV/ns the old ladder lagged 10.4 ns at tt, and at 10 mV/ns it lagged 12.0 ns, because the 117 kohm sense resistor and the cascode's source node are slow at the 1 uA that the small side carries at the threshold. Halving the sense resistor brought the lag under 10 ns.

| Figure (qbd bench, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| hi assert, vc and weight of slot X | 171.1 mV, 0.241% | 214.6 mV, 0.242% | 153.0 mV, 0.244% |
| hi release | 152.3 mV, 0.488% | 192.5 mV, 0.466% | 135.7 mV, 0.499% |
| assert lag at 10 mV/ns | 7.5 ns | 7.3 ns | 6.3 ns |
| replica and mixer tail at the assert point | 405 and 407 uA | | |

lo gives the same weights within 0.001% with the sign of vc reversed.

## Collector level

The replica's collectors sit under hv NMOS cascodes whose gates are on vcc, while the mixers' control pairs have the upper quads' emitters, one Vbe under vcc, as their collectors. At the assert point the replica's conducting side sees 0.55, 0.30 and 0.74 V from collector to emitter at tt, ss_hot and ff_cold, against 0.96, 0.82 and 1.10 V on the mixer, so at ss_hot its base-collector junction is about 0.5 V forward. The off side is close to the mixer's (0.96 against 1.14 V at tt).

A cascode four times wider raised the conducting side at ss_hot only from 0.30 to 0.49 V, because the source voltage is mostly the body-raised threshold, and it doubled the lag to 14.4 ns through the larger source capacitance at the small side. It was not kept. The sense clamp holds the conducting side's sense node about a Vbe under vcc, so an npn cascode with its base near vcc, as on the mixer, would saturate there. Reaching the mixers' collector level needs a different sense network, which has not been designed.
