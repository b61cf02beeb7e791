# bias: slow and violent start from a 2 ns supply ramp

From a 2 ns ramp of vcc, the old start-up device MS3 (4u/0.5u) pulled the gate line pg almost to ground before the core could react. Every output mirror then ran at 80 to 90 uA for tens of nanoseconds, and the core needed close to 1 us to charge the 10 pF gate capacitor CG back to its operating point. The same cell also delivered 35 uA on the 1 us ramp, because below about 1.7 V the saturated core pulls pg low on its own.

The fix presets pg instead of pulling it. During start-up, a replica of eight output units (MR) is closed as a diode on pg by MSP, and RPR (10 k) pulls about 145 uA through it, so every mirror sits near 18 uA and can never run far above it. MSD senses half of the Q1 current, and once the core conducts MN1 clears sd. The inverter pair then opens MSP first and the RPR path (MS3) one gate delay later, because the core corrects a short downward kick on pg much faster than an upward one. The gate line now holds only the mirror gates and a 0.3 pF CG, the mirrors are 8u/1u, RA, RB and RF are 0.5 um wide to keep bg fast, and the vbg filter capacitor was removed. A loop-gain run broken at the core bases gave a phase margin of 62 degrees at 44 MHz at tt and 60 degrees at 50 MHz at ff_cold. At ss_hot the DC solution settled in the start-up state, so no margin was obtained there.

| Corner | start_fast_ns | start_ns | ib_peak_ua | ib_ua | vbg_v | icc_ma | vce_max_v | vbc_max_v |
|---|---|---|---|---|---|---|---|---|
| tt | 26.0 | 871 | 22.9 | 20.6 | 1.203 | 0.076 | 1.03 | -0.07 |
| ss_hot | 32.4 | 824 | 23.0 | 18.7 | 1.213 | 0.080 | 0.73 | 0.03 |
| ff_cold | 18.4 | 836 | 24.5 | 22.8 | 1.197 | 0.079 | 1.24 | -0.13 |

The output current stays below 30 uA at every corner on both ramps. On the 1 us ramp vbg is within 1% before the ramp ends. After the 2 ns ramp, vbg settles within 20 ns only at ff_cold. At tt and ss_hot the last 5% is corrected by the Brokaw loop alone, and it pulls pg down with only a few microamperes. Supply current rose from 0.065 to about 0.078 mA, mostly for the Q1 current sense. While the core is still off after the 2 ns ramp, each collector follows vcc and reaches 2.05 to 2.28 V from collector to emitter, with no collector current (vce_fast_start_v).
