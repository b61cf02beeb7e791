# qbd: replica collectors held under a dump tap

The replica's collectors sat under hv NMOS cascodes with their gates on vcc. The source of such a cascode sits a body-raised threshold under vcc, so the conducting side's collector was 0.3 to 0.5 V lower than the mixers', and with vc out at the pump's limit its base-collector junction was forward by up to 0.53 V. An npn cascode with its base near vcc would reach the mixers' level, but the old clamp held the sense node a Vbe under vcc, so the cascode would saturate there.

The collector network now has two npn devices on each side, in place of the cascode and the clamp:

- a diode from the sense ladder to the collector, which carries the small side's current through the ladder, as before, and
- a dump from the top of the ladder to the collector, with its base on vdump, a tap about 0.2 V under vcc.

On the small side the ladder drops little, so the diode's base sits above vdump and the dump stays off (it takes under 3% at the release point at tt, under 6% at ss_hot). On the conducting side the ladder's drop grows until the dump takes the current, so the collector sits a Vbe under vdump, 0.2 V under the mixers' level, and no device is saturated. The dump's current still passes the reference resistor, so the top node carries the whole side current as before. The sense resistors were lengthened from 19.6 to 20.3 um, which brought the assert point back to 0.24%.

## Figures

qbd bench, schematic, at commit 6ced5ba and, for the old network, at 19431f9 (same bench). vbc_max is the largest forward base-collector voltage of the replica pair and vce_max its largest collector-emitter voltage over the triangle, with vc out to 300 mV, and mix_vce_max the same for the mixer's control pair on the same vc.

| Figure | tt old / new | ss_hot old / new | ff_cold old / new |
|---|---|---|---|
| hi assert, weight | 0.241 / 0.240% | 0.242 / 0.242% | 0.243 / 0.241% |
| hi release, weight | 0.488 / 0.493% | 0.466 / 0.473% | 0.499 / 0.496% |
| assert lag at 10 mV/ns | 7.5 / 5.3 ns | 7.3 / 6.6 ns | 6.3 / 4.6 ns |
| Vce of the conducting side at hi assert (mixer) | 0.55 / 0.73 V (0.96) | 0.30 / 0.58 V (0.82) | 0.74 / 0.87 V (1.10) |
| vbc_max | 0.365 / 0.171 V | 0.527 / 0.246 V | 0.205 / 0.062 V |
| vce_max (mix_vce_max) | 1.17 / 1.20 V (1.20) | 0.81 / 1.07 V (1.07) | 1.46 / 1.44 V (1.33) |
| supply current, neither flag set | 0.435 / 0.458 mA | 0.395 / 0.416 mA | 0.485 / 0.510 mA |

The vdump tap adds its 20 uA to the supply current. lo gives the same weights within 0.001%. The forward Vbc is now under the 0.3 V rule at every corner, with 54 mV to spare at ss_hot.

## Still open

The small side's collector rises to a Vbe (at a few nA) under vcc once vc is well past the assert point, as the mixer's idle control device does. At ff_cold with vc at 300 mV that is 1.44 V from collector to emitter, against the 1.3 V rule and the 1.4 V BVceo. The old network gave 1.46 V there, so this is not new, and the mixer's own idle control device sees 1.33 V in the same state. A clamp from the collector to the tail that stays off at the thresholds leaks 20% of the threshold current at ss_hot, and a bleed that pulls the collector down by 0.15 V costs 10 to 20% of it, so neither was fitted. The mixer's and the replica's idle sides need a common fix, such as a lower commutator and ladder level.
