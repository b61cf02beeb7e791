# bias: guard against the saturated core state

With ff devices at 100 C, 2.375 V and bcs passives (crossing corner ff_hot_low), the plain operating point of the bias bench found the core latched at vbg 1.8297 V and 38.69 uA per output (bias cell of commit 6b28465). Both core transistors were saturated with about 10 mV from collector to emitter. The emitter node e stood at 0.765 V and bt at 1.558 V, and MP3 was near its triode edge with bg at 1.83 V. Each collector carried about 60 uA through RC1 and RC2, so MP2 and Q2 balanced on pg. No supply ramp reached this state, and a transient started from it stayed there.

## How the equilibria were found

You can count the equilibria of the cell by cutting its gate line. In a copy of the netlist, CG is removed and pg is fed by a voltage source. A DC sweep of that source from 0.6 to 2.4 V in 10 mV steps then gives the net current that the core and the start-up draw from pg. Every zero crossing is an equilibrium. These sweeps were run by hand on the schematic netlist and are not part of the project.

On the cell of commit 6b28465, ff_hot_low had three crossings: the designed state (pg 1.396 V), an unstable one (pg 1.268 V) and the saturated state (pg 1.241 V). Two corners outside the block benches' set also had the saturated state: ss devices at 100 C and 2.375 V with bcs passives and bcs HBT (vbg 1.749 V, 36.95 uA), and ff_hot_low at 125 C (vbg 1.820 V, 39.45 uA). The margin is how far the largest net current in the saturated region (Q1 below 0.3 V from collector to emitter) stays below zero. A positive margin is a latch.

| Corner | margin, cell of 6b28465 (uA) | margin, cell of 8e41b5f (uA) |
|---|---|---|
| tt | -4.29 | -18.35 |
| ss_hot | -1.42 | -12.50 |
| ff_cold | -6.53 | -36.06 |
| ss_cold | -4.88 | -5.49 |
| ff_hot_low | +0.70 (latched) | -18.08 |
| ss_bcs | -0.30 | -9.35 |
| ff_wcs | -7.06 | -36.33 |
| ff, 100 C, 2.625 V, bcs | -0.48 | -27.36 |
| ff, 100 C, 2.375 V, wcs | -2.82 | -16.41 |
| tt, 100 C, 2.375 V | -0.44 | -15.56 |
| ff, 100 C, 2.375 V, bcs passives, wcs HBT | -1.72 | -17.76 |
| ss, 100 C, 2.375 V, bcs passives, bcs HBT | +1.78 (latched) | -11.23 |
| ff, 125 C, 2.375 V, bcs | +1.98 (latched) | -15.03 |
| ss, -40 C, 2.375 V, wcs | -6.26 | -6.31 |

With the guard every corner has exactly one crossing, the designed state, and vbg at that crossing moved by 0.1 mV at most.

## The guard

The designed core holds e at twice the emitter current over R1, which is 2 (R1/R2) VT ln 8, about 11 VT. That is 0.29 V at 27 C and 0.37 V at 100 C. In the saturated state e is near 0.77 V. QG, a single-emitter npn13G2 with its base on e and its emitter on ground, stays off at the designed e (0.372 to 0.374 V at ff_hot_low, ss_hot and ss_bcs), because it needs 0.55 to 0.57 V to carry 1 uA at 100 C and 0.40 to 0.42 V to carry 10 nA. In the saturated state it conducts and pulls bt down through RG (20 k), which takes the core out of saturation, and the Brokaw loop then raises pg. RG caps the guard current near 70 uA. No current flows in RG in the designed state, so QG sees bt from collector to emitter (1.04 to 1.06 V after the 1 us ramp). CW4 is the estimated wire load of the new net gc.

The guard is strong at 100 C and weak when cold, where the Vbe it needs is higher. At ss_cold it adds 0.6 uA to the margin. The saturated state was only found hot, and the cold corners keep 5.5 uA of margin without the guard.

## Bench case and runs

The bias bench has a new instance started with .ic at the saturated state found above (pg 1.24 V, bg 1.83 V, bt 1.56 V, c1 1.09 V, k1 0.78 V, k2 0.93 V, e 0.765 V, e2 0.906 V, sd 0.13 V) on a steady supply. It runs in the 1.6 us transient, and vbg and the diode output current are averaged from 1.4 to 1.6 us (rows bias_vbg_latched and bias_ib_latched). On the cell of 6b28465 the same case at ff_hot_low ends at 1.8296 V and 38.68 uA, which fails both rows.

Schematic runs of commit fa09265, `signoff sim -j 1 signoff/cowmix.toml bias --corner CORNER` for tt, ss_hot and ff_cold and `signoff sim -j 1 benches/crossings.toml bias --corner CORNER` for the crossings:

| Corner | vbg (V), every case | ib (uA), every case | latched_ns | vce_latched_v | start_fast_ns | start_ns | ib_peak_ua | icc_ma | vce_max_v | vbc_max_v | vce_fast_start_v |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2048 | 20.58 | 46.7 | 1.44 | 58.9 | 832 | 26.1 | 0.079 | 1.05 | -0.07 | 2.15 |
| ss_hot | 1.2145 | 18.71 | 36.3 | 1.25 | 63.2 | 892 | 22.1 | 0.084 | 1.05 | 0.04 | 2.03 |
| ff_cold | 1.1996 | 22.82 | 54.1 | 1.84 | 48.1 | 764 | 32.4 | 0.083 | 1.24 | -0.13 | 2.26 |
| ss_cold | 1.2111 | 18.91 | 53.5 | 1.46 | 71.5 | 938 | 23.5 | 0.068 | 1.05 | -0.04 | 2.03 |
| ff_hot_low | 1.1986 | 22.44 | 39.1 | 1.23 | 47.4 | 815 | 25.5 | 0.102 | 1.04 | -0.05 | 2.06 |
| ss_bcs | 1.2229 | 23.00 | 27.4 | 1.21 | 66.1 | 923 | 25.5 | 0.102 | 1.06 | 0.10 | 2.03 |
| ff_wcs | 1.1940 | 18.61 | 62.0 | 1.77 | 57.0 | 740 | 30.6 | 0.068 | 1.28 | -0.17 | 2.26 |

Every case (both guessed operating points, the forced low, designed and saturated states, and the 2 ns, 1 us, 10 us, 100 us and 1 ms ramps) ends at the vbg and ib of its row to the fifth digit. The 2 ns ramp settles 3 to 4 ns later than on commit cc2c736, and its peak output current rose by up to 0.8 uA. vce_max_v now includes QG, whose Vce is bt, so at ss_hot and the ss crossings it reports QG rather than the core.

## Open: Vce on the way out and at start-up

On the way back from the saturated state the core current dips below its final value for about 10 ns. c1 then rises toward the supply while e falls, and Q1 reaches 1.44 V from collector to emitter at tt and 1.84 V at ff_cold (vce_latched_v), above the 1.3 V rule. QG reaches 1.43 V at tt and 1.48 V at ff_cold while it turns off (hand runs of the same case with a 0.1 ns step). This is the same mechanism as the start-up after a 2 ns ramp (vce_fast_start_v, 2.03 to 2.26 V), which the guard does not change.

## Attempts that did not stay

- With trap, the 10 us ramp at ss_bcs stopped with a time step too small at sd, at the moment the core snaps on (7.97 us, supply 1.89 V). Capping every ramp run at a quarter of its print step cleared ss_bcs, but then the 100 us run at ff_hot_low stopped the same way on the 10 us instance (6.93 us). The same cell ran through with other step histories, so this is numerical. The 10 us, 100 us and 1 ms runs now use gear with their default steps, and every corner runs through. The 2 ns and 1 us runs stay on trap.
- RG at 100 k kept QG below 1.3 V on the way out at ff_cold (1.26 V) and left every sweep margin above 10 uA at 100 C. The whole-bench operating point at ss_cold then failed (gmin stepping, source stepping and the transient operating point all failed, trouble in the 1 us instance's Q1), while each subset of the bench's instances converged. Q1 still reached 1.55 V on the way out, so RG went back to 20 k.
