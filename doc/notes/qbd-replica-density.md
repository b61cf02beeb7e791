# qbd: replica at a fifth of the mixers' current density

The replica pair ran at 80 uA with thresholds trimmed to an ideal tanh, while the mixers' control pairs run at 400 uA in the same Nx=1 device. At 400 uA the emitter resistance, high injection and self-heating move the mixer curve by 10 to 20 mV against the ideal, so at the release point the mixers still carried 0.71 to 0.77% weight. The qbd bench converted its thresholds to weight with an ideal tanh and could not see it.

The replica now runs at 400 uA in the same Nx=1 device with no degeneration, and its ladder was retrimmed against the mixer's own control-pair currents, which the qbd bench now measures on a mixer fed from the same vc and the same bias cell. The sense ladder is about 780 times the reference resistor, so hi asserts at about 0.125% and releases at about 0.25%. The kit gives each npn13G2 an independent 10% area spread, so the replica pair and the mixer pair each add 0.14 VT of offset at one sigma, about 0.6 VT together at three sigma (a factor of 1.8 in weight). The release point therefore sits at half of the 0.5% limit.

| Figure (qbd bench, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| hi assert, vc and weight of slot X | 189.1 mV, 0.123% | 237.2 mV, 0.123% | 169.3 mV, 0.124% |
| hi release | 170.1 mV, 0.251% | 215.0 mV, 0.239% | 151.8 mV, 0.256% |
| assert lag at 5 mV/ns | 10.4 ns | 11.8 ns | 9.2 ns |
| qbd supply current, neither flag set | 0.43 mA | 0.39 mA | 0.48 mA |

lo gives the same figures with the sign of vc reversed. The hysteresis step equals the tail, so the cell draws another 0.4 mA while hi or lo is set. Note that the assert point at ss_hot is 237 mV, which leaves 57 mV to the pump's control limit.
