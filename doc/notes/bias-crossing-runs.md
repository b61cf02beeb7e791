# bias: crossing corners and a saturated core state at ff_hot_low

The bias bench was run at the four crossing corners of the block-bench crossing configuration (`signoff sim benches/crossings.toml bias --corner CORNER`, schematic, bias cell of commit cc2c736).

| Corner | vbg (V) | ib (uA) | start_fast_ns | start_ns | ib_peak_ua | icc_ma | vce_max_v | vbc_max_v | vce_fast_start_v |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.2111 | 18.91 | 50.5 | 916 | 23.0 | 0.068 | 0.91 | -0.04 | 2.04 |
| ff_hot_low | 1.1986 | 22.44 | 45.4 | 812 | 25.0 | 0.102 | 0.80 | -0.05 | 2.06 |
| ss_bcs | 1.2229 | 23.00 | 63.9 | not kept | not kept | not kept | not kept | not kept | 2.04 |
| ff_wcs | 1.1940 | 18.61 | 52.2 | 737 | 29.8 | 0.068 | 1.28 | -0.18 | 2.27 |

At ss_cold and ff_wcs every case (both guessed operating points, both forced transients and the 2 ns, 1 us, 10 us, 100 us and 1 ms ramps) gives the vbg and ib of the table. At ss_bcs the summary printed the same vbg for the operating points, the 2 ns and 1 us ramps and both forced transients, and 23.00 uA for the operating points and the 2 ns ramp. Its log was overwritten by the next run before the other figures were read, so the 10 us, 100 us and 1 ms ramps at ss_bcs have no recorded figure.

At ff_hot_low every transient case ends at 1.1986 V and 22.44 uA, but the plain operating point of the whole bench, guessed at either state, lands at vbg 1.830 V and 38.7 uA. There the start-up is off (sd at 0.13 V) and the core itself is latched: bt is at 1.56 V, Q1 and Q2 are saturated with their base-collector junctions 0.78 V and 0.63 V forward, and each collector carries about 60 uA through RC1 and RC2, so MP2 and Q2 balance on pg. The same cell alone, guessed at the designed state, finds the designed state. The core therefore has a second, saturated equilibrium above its designed one with ff devices at 100 C and 2.375 V, which no supply ramp reached. A guard against it would cap bt or the current of MP3, for example by comparing the output current with the Q1 current from above as the start-up does from below. It has not been designed yet.
