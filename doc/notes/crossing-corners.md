# Block benches at the crossing corners

Each block's own bench was run once at the four crossing corners of the specification's ranges, on the schematic with estimated wire loads, through `signoff sim benches/crossings.toml BENCH --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 1` on commit c242663. The corners are defined in that file.

| Corner | MOS | res, cap | hbt | vcc | vdd | Temperature |
|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | wcs | 2.375 V | 1.14 V | 0 C |
| ff_hot_low | ff | bcs | bcs | 2.375 V | 1.14 V | 100 C |
| ss_bcs | ss | bcs | wcs | 2.375 V | 1.14 V | 100 C |
| ff_wcs | ff | wcs | bcs | 2.625 V | 1.26 V | 0 C |

signoff refuses the tspc16 deck in that configuration ("the deck of bench tspc16 never uses {vdd}"), because the divider has no 2.5 V supply and the file has no row to carry the reason. tspc16 was therefore run by hand with ngspice, with the header that signoff wrote for the qdiv runs at the same corner and the bench deck unchanged. The clkamp and dcccp benches were not run in this configuration. qbd, cp and the clock path have their own runs below.

## Figures

The xor bench was then loaded with outbuf in place of 20 fF per side, and its rows come from a second run of the same command on commit 7819e6b. The tt column repeats the README's block table (commit 195f6a7) for bias, mixer, outbuf, cml2cmos and tspc16, and gives tt runs of the same commits for qdiv, xor and pdrx.

| Block | Figure | tt | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| bias | vbg_v | 1.203 | 1.210 | 1.197 | 1.221 | 1.192 |
| bias | ib_ua | 20.6 | 18.89 | 22.40 | 22.97 | 18.57 |
| bias | ib_peak_ua | | 23.22 | 26.61 | 26.98 | 23.83 |
| bias | start_fast_ns | 26 | 49.75 | 22.45 | 34.50 | 20.32 |
| bias | start_ns (1 us ramp) | | 985.8 | 772.2 | 798.9 | 828.0 |
| bias | vce_max_v | 1.026 | 0.941 | 0.801 | 0.671 | 1.281 |
| bias | vbc_max_v | | -0.007 | -0.056 | 0.094 | -0.173 |
| bias | vce_fast_start_v | 2.170 | 2.067 | 2.068 | 2.077 | 2.286 |
| qdiv | fhalf_ghz | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 |
| qdiv | quad_err_deg | -0.19 | -0.197 | -0.182 | -0.234 | -0.169 |
| qdiv | swing_mv | 237 | 251.4 | 218.3 | 212.1 | 262.5 |
| qdiv | icc_ma | 1.83 | 1.791 | 1.838 | 1.819 | 1.855 |
| mixer | span_deg | 90.3 | 90.40 | 90.13 | 90.16 | 90.36 |
| mixer | amp_min_mv | | 179.3 | 189.0 | 183.3 | 184.1 |
| mixer | toggle_ps | | 1.87 | 1.31 | 1.55 | 1.38 |
| xor | duty_pct | 53.39 | 53.62 | 53.65 | 54.34 | 52.80 |
| xor | rise_ps, fall_ps | 19.6, 26.6 | 22.0, 27.5 | 18.3, 26.5 | 19.7, 29.0 | 20.2, 25.0 |
| xor | delay_a_ps, delay_b_ps | 9.3, 26.4 | 11.3, 28.7 | 7.8, 26.5 | 10.1, 30.6 | 9.3, 24.1 |
| outbuf | rise_ps, fall_ps | 54.6 | 61.6, 61.3 | 50.5, 50.0 | 54.9, 53.9 | 60.6, 60.3 |
| outbuf | swing_mv | 265 | 271.3 | 255.0 | 251.7 | 277.3 |
| outbuf | delay_ps | | 96.3 | 75.1 | 81.9 | 90.6 |
| outbuf | shift_neg_ps, shift_pos_ps | | 56.8, -59.0 | 37.9, -38.0 | 38.2, -37.8 | 56.6, -56.6 |
| pdrx | offset_ps | -0.33 | -2.32 | 3.65 | 3.68 | -3.35 |
| pdrx | width_ps | | 0 | 0 | 0 | 0 |
| cml2cmos | duty_pct | 48.8 | 44.66 | 51.74 | 47.85 | 50.79 |
| cml2cmos | delay_ps | | 304.8 | 199.6 | 264.2 | 183.5 |
| cml2cmos | okfall_ns, okrise_ns | 46, 9 | 46.8, 12.4 | 40.6, 8.1 | 38.8, 11.1 | 55.0, 7.9 |
| tspc16 | ratio | 16 | 16 | 16 | 16 | 16 |
| tspc16 | duty_pct | 49.6 | 49.38 | 49.63 | 49.37 | 49.69 |
| tspc16 | idd_ma | 0.033 | 0.031 | 0.032 | 0.031 | 0.036 |

Every block works at every crossing: the divider toggles at half the clock with quadrature within 0.24 degrees, the mixer spans 90 degrees, the output buffer keeps more than the 17.5 ps of edge shift that duty correction needs, the detector's offset stays within 3.7 ps, clk_ok falls within 55 ns of the clock stopping, and tspc16 divides by 16.

## Misses

The bias cell's core transistors see 2.07 to 2.29 V from collector to emitter after the 2 ns supply ramp (vce_fast_start_v), against the 1.3 V rule of the architecture, at every crossing and also at tt (2.17 V, `signoff sim signoff/cowmix.toml bias --corner tt` on commit c242663). The rule holds in any state up to 2.625 V, and the start-up is such a state. The whole-deck headroom bench cannot see it, because it judges from 100 ns after the ramp. The bias cell is being redesigned, and this case is left to that work. On the slow ramp the same devices reach 1.281 V at ff_wcs, 19 mV inside the rule.

The bias output current follows the resistor corner, from 18.6 uA (wcs) to 23.0 uA (bcs), and the CML swings follow it only through rppd loads. qdiv's swing runs from 212 to 262 mV and outbuf's from 252 to 277 mV over the crossings.

cml2cmos gives 44.7% duty at ss_cold with 305 ps of delay (48.8% at tt). Its bench prints the duty without a limit. tspc16, the converter's load on I, divides correctly at that duty.

## Base-collector voltage of the changed cells

For qdiv, xor and pdrx, the same crossing decks were run once more by hand with every npn13G2 terminal written out, to read the largest forward base-collector voltage in the cell. These benches drive their inputs from ideal 300 mV sources with 40 ps edges through 50 ohm, and they feed each cell a fixed 20 uA reference where the bias cell would give vbg over an rppd resistor. At the wcs corners the cell's own swing therefore grows with its load resistors (the xor's output swing reaches 340 mV at ff_wcs), and they read higher than the whole deck would. The whole deck at ff_cold reads 0.208, 0.220 and 0.249 V in these cells.

| Cell | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| qdiv (clock pair) | 0.220 V | 0.198 V | 0.207 V | 0.217 V |
| xor (upper quad or lower pair) | 0.270 V | 0.246 V | 0.244 V | 0.299 V |
| pdrx (master input pair, from d) | 0.261 V | 0.234 V | 0.226 V | 0.274 V |

## Boundary detector

qbd was run at the four crossings on commit f007a94 (schematic, no mismatch) with `signoff sim -j 1 --samples 0 benches/crossings.toml qbd --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs`. The tt column is the README's block table.

| Figure | tt | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| hi assert (mV, slot X weight %) | 189.1, 0.123 | 145.4, 0.417 | 197.5, 0.360 | 199.2, 0.419 | 143.6, 0.336 |
| hi release (mV, slot X weight %) | 170.1, 0.251 | 126.2, 0.918 | 174.3, 0.716 | 177.2, 0.803 | 124.2, 0.749 |
| assert lag at 5 mV/ns (ns) | 10.4 | 34.7 | 15.7 | 15.6 | 32.1 |

The detector works at every crossing. It asserts and releases in the same order as at tt, with hysteresis of 19 to 23 mV, and the swap still falls below 1% of slot X's weight. With wcs resistors the replica asserts about 45 mV earlier on the control and takes three times as long at the slow ramp, which the model's flag lag will need at those corners.

## Clock path

The clock-path bench (`clockpath`, clkamp to outbuf with both duty loops closed and the ckout load, npn13G2 self-heating on) is listed in benches/crossings.toml. That file now includes the locked limits, so the rows duty and duty_flag_clear judge the bench's figures and set its cases (45 and 55% input, 1.6 and 2.4 GHz). signoff refused the include while the file set its own no_liberty reason ("models.no_liberty is already set, to another value, by an included file"), so the file now takes kind, kit and that reason from the limits. The limits also hold duty_mm with 8 samples, so you must pass `--samples 0` for a run without mismatch. Each case was run alone, on one core, on the schematic, for example:

```
CLOCKPATH_SETTLE_NS=50 signoff sim -j 1 --samples 0 benches/crossings.toml clockpath --corner ss_cold --at duty_in_pct=45 --at fclk_ghz=2.4
```

The bench holds both integrators and charges the bias gate lines to the levels of its corner and case until 35 ns (see the note on the clock-path start and run time), and it had such levels only for tt, ss_hot and ff_cold. At each crossing, a first run with a 55% input at 2.4 GHz started from the levels of the nearest corner and settled for 80 ns. The levels it reached became that crossing's gate-line and common-mode levels and that case's preset. The presets of the other cases were estimated from the case-to-case differences at the three corners and from the crossing runs already finished, and those cases settled for 35 to 65 ns. Where a run was refused, the preset was moved toward where the run ended, so the presets in cowmix/clockpath.py are the latest estimates, and each run's own preset is in the table.

The columns are those of the note on the clock-path corner runs. A refused run prints no duty_pct and no range_flag, and the duty given for it is the window's duty from the log, which is not a settled figure.

| Corner | Input | Clock | Commit | Preset dcc1 / dcc2 (mV) | Run (ns) | duty_pct (48 to 52%) | range_flag (0) | Drift (%) | Still to come (%) | dcc1 / dcc2 (mV) | Core-minutes | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 45% | 2.4 GHz | c2f63c8 | -125.0 / 19.0 | 92.2 | 50.174 | none | -0.0111 | -0.100 | -125.2 (+0.03) / 28.8 (+0.16) | 5.09 | refused (-0.100% of duty still to come against 0.1%) |
| ss_cold | 45% | 2.4 GHz | 522941a | -125.3 / 30.0 | 77.2 | 50.205 | 0 | -0.0093 | -0.084 | -125.5 (+0.09) / 28.7 (+0.04) | 3.26 | settled (+0.8 / +0.4 mV to come) |
| ss_cold | 45% | 1.6 GHz | 65bb709 | -139.5 / -18.0 | 110.5 | 49.979 | 0 | -0.0088 | -0.053 | -139.5 (-0.06) / -6.5 (+0.26) | 4.71 | settled (-0.4 / +1.6 mV to come) |
| ss_cold | 55% | 2.4 GHz | dc9c0a1 | 144.0 / 91.2 | 122.2 | 50.464 | none | -0.0179 | -0.161 | 124.9 (+0.05) / 57.1 (+0.32) | 5.29 | refused (-0.161% of duty still to come against 0.1%) |
| ss_cold | 55% | 2.4 GHz | 05d2b86 | 125.0 / 57.2 | 92.2 | 50.395 | 0 | +0.0014 | +0.012 | 125.2 (-0.04) / 58.1 (+0.02) | 5.29 | settled (-0.4 / +0.2 mV to come) |
| ss_cold | 55% | 1.6 GHz | 522941a | 145.0 / 30.0 | 95.5 | 50.408 | none | -0.0132 | -0.079 | 140.7 (-0.32) / 38.3 (+0.62) | 4.10 | refused (+3.74 mV of dcc2 still to come against 2.5 mV) |
| ff_hot_low | 45% | 2.4 GHz | 65bb709 | -160.5 / 23.0 | 107.2 | 50.057 | 0 | +0.0022 | +0.020 | -161.0 (-0.01) / 12.8 (-0.06) | 4.66 | settled (-0.1 / -0.5 mV to come) |
| ff_hot_low | 45% | 1.6 GHz | 8f129a7 | -182.5 / -30.0 | 110.5 | 49.756 | 0 | +0.0036 | +0.022 | -193.6 (-0.27) / -40.7 (+0.01) | 4.90 | settled (-1.6 / +0.1 mV to come) |
| ff_hot_low | 55% | 2.4 GHz | 4654418 | 143.6 / 38.5 | 122.2 | 50.353 | 0 | -0.0017 | -0.015 | 160.4 (+0.11) / 63.3 (-0.04) | 5.19 | settled (+1.0 / -0.4 mV to come) |
| ff_hot_low | 55% | 1.6 GHz | 8f129a7 | 182.5 / 53.0 | 110.5 | 50.201 | 0 | +0.0074 | +0.044 | 194.2 (+0.17) / 44.1 (-0.40) | 4.67 | settled (+1.0 / -2.4 mV to come) |
| ss_bcs | 45% | 2.4 GHz | 522941a | -174.5 / 51.5 | 92.2 | 50.030 | none | +0.0245 | +0.221 | -169.8 (-0.46) / 30.1 (-0.70) | 4.41 | refused (+0.221% of duty still to come against 0.1%) |
| ss_bcs | 45% | 1.6 GHz | 8f129a7 | -189.0 / -22.0 | 110.5 | 49.774 | 0 | +0.0137 | +0.082 | -203.7 (-0.87) / -33.3 (-0.24) | 3.98 | settled (-5.2 / -1.4 mV to come) |
| ss_bcs | 55% | 2.4 GHz | c2f63c8 | 144.0 / 91.2 | 122.2 | 50.400 | 0 | +0.0007 | +0.006 | 171.4 (+0.38) / 80.9 (-0.23) | 5.54 | settled (+3.4 / -2.1 mV to come) |
| ss_bcs | 55% | 1.6 GHz | 8f129a7 | 189.0 / 63.0 | 110.5 | 50.285 | 0 | -0.0044 | -0.026 | 204.4 (+0.76) / 54.6 (-0.22) | 4.34 | settled (+4.6 / -1.3 mV to come) |
| ff_wcs | 45% | 2.4 GHz | 65bb709 | -120.5 / 4.0 | 107.2 | 50.084 | 0 | -0.0042 | -0.038 | -120.3 (+0.02) / 16.0 (+0.00) | 6.22 | settled (+0.2 / +0.0 mV to come) |
| ff_wcs | 45% | 1.6 GHz | 8f129a7 | -142.0 / -24.0 | 110.5 | 49.898 | 0 | -0.0068 | -0.041 | -135.5 (+0.08) / -11.8 (+0.09) | 5.58 | settled (+0.5 / +0.5 mV to come) |
| ff_wcs | 55% | 2.4 GHz | dc9c0a1 | 143.6 / 38.5 | 122.2 | 50.368 | none | -0.0207 | -0.186 | 119.9 (+0.02) / 43.1 (+0.35) | 5.89 | refused (-0.186% of duty still to come against 0.1%) |
| ff_wcs | 55% | 2.4 GHz | 4654418 | 119.6 / 46.0 | 77.2 | 50.263 | none | +0.0119 | +0.107 | 120.7 (-0.04) / 44.5 (-0.16) | 4.15 | refused (+0.107% of duty still to come against 0.1%) |
| ff_wcs | 55% | 2.4 GHz | ef5bee6 | 120.5 / 44.3 | 92.2 | 50.307 | 0 | +0.0056 | +0.050 | 120.5 (-0.05) / 43.8 (-0.02) | 5.03 | settled (-0.4 / -0.2 mV to come) |
| ff_wcs | 55% | 1.6 GHz | 8f129a7 | 142.0 / 34.0 | 110.5 | 50.306 | 0 | -0.0032 | -0.019 | 135.7 (-0.17) / 32.5 (+0.23) | 4.81 | settled (-1.0 / +1.4 mV to come) |

The bench now holds each crossing at the levels where its first long run settled:

| Corner | ib0, ib1, ib6, ib7 (V) | ib2 to ib5 (V) | ib8 (V) | Integrator common mode below vcc, dcc1 / dcc2 (V) |
|---|---|---|---|---|
| tt | 1.038 to 1.044 | 0.809 to 0.813 | 0.930 | 0.988 / 0.995 |
| ss_cold | 1.072 to 1.075 | 0.865 | 0.970 | 1.040 / 1.046 |
| ff_hot_low | 1.016 to 1.021 | 0.733 to 0.736 | 0.876 | 0.907 / 0.914 |
| ss_bcs | 1.140 to 1.143 | 0.838 to 0.839 | 0.988 | 1.026 / 1.033 |
| ff_wcs | 0.955 to 0.961 | 0.763 to 0.764 | 0.865 | 0.928 / 0.933 |

Every settled case reads between 49.76 and 50.40% of output duty against 48 to 52%, and every settled run printed range_flag 0. The refused runs read 50.03 to 50.46% over their windows, and no flag rose in any of their windows. They started from presets off by up to 33 mV of dcc2 and 24 mV of dcc1, or settled for only 35 ns. These cases have no settled figure yet: ss_cold with a 55% input at 1.6 GHz and ss_bcs with a 45% input at 2.4 GHz. The first loop alone leaves ck at 48.7 to 48.8% for a 45% input and 51.2 to 51.4% for a 55% input in the settled runs at 2.4 GHz, as at the three corners, and the second loop takes up the rest. No block stopped working at a crossing, and no row was missed in a settled case.

The first integrator settles further from zero where the resistors are bcs. With a 55% input at 2.4 GHz, dcc1 settles at 160 mV at ff_hot_low and 171 mV at ss_bcs, against 120 to 125 mV at ff_wcs and ss_cold and 136 to 144 mV at the three corners. A 1.6 GHz clock needs 14 to 35 mV more. At ss_bcs at 1.6 GHz, dcc1 reached 204 mV for either input and was still moving away from zero by about 2 mV in 10 ns, so about 40 mV is left before rng1 asserts beyond 250 mV. Mismatch adds to that in some parts, but no mismatch sample was run at the crossings, so the rows duty_mm and duty_flag_clear with mismatch are not known there.

At every crossing the gate lines of the two dcccp cells (ib1, ib7) drop by up to 100 mV in the first 5 ns after the release and settle again within about 25 ns. A case therefore still moves after the hold even from a preset taken from its own long run, and the bench needs 35 ns or more of settling where its preset was estimated.

## Pump

The pump in the tree was run at the four crossings on commit f007a94 (schematic, no mismatch) with `signoff sim -j 1 --samples 0 benches/crossings.toml cp --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs`. It works at every crossing, and it leaks there as at the three corners.

| Figure | tt | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| tracking step (mV a bus cycle) | | 0.177 | 0.266 | 0.264 | 0.186 |
| turbo step up, down (mV) | | 1.85, -1.93 | 2.57, -2.67 | 2.52, -2.62 | 1.95, -2.03 |
| control limit, positive and negative (mV) | | 289, -300 | 316, -318 | 309, -314 | 302, -316 |
| leak in tracking (% of a step) | 44 | 51.5 | 35.9 | 74.0 | 31.7 |

The redesigned pump with current-source loads and the base-current return (cells/cp.sch as of commit c303e81, not the cell in the tree, see the note on the redesign against the leak) was run on its own bench at each crossing, one corner at a time, with `signoff sim -j 1 --samples 0 benches/crossings.toml cp --corner CORNER` (schematic, no mismatch). The ss_cold run was made on commit 095b9d4 and the other three on commit a3487df, which hold the same cell and bench. The tt column is the cell's own tt run on commit c303e81, from the note on the pump's leak redesign.

| Figure | tt | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| leak_pct (hold, tracking), % of a step | 4.70 (4.70, 3.10) | 4.17 (4.17, 2.52) | 4.27 (4.27, 3.24) | 5.48 (5.48, 4.23) | 4.17 (4.17, 4.14) |
| tracking step at 0 mV (mV a bus cycle) | 0.223 | 0.180 | 0.270 | 0.268 | 0.190 |
| turbo step up, down at 2.4 GHz (mV a bus cycle) | 2.33, -2.40 | 1.84, -1.92 | 2.60, -2.72 | 2.47, -2.58 | 2.08, -2.16 |
| drift in hold just after turbo (mV a bus cycle) | 0.050 | 0.046 | 0.064 | 0.051 | 0.056 |
| lowest common mode in tracking, turbo, hold after turbo (V) | 1.474, 1.481, 1.571 | 1.359, 1.364, 1.463 | 1.381, 1.381, 1.491 | 1.320, 1.377, 1.572 | 1.488, 1.665, 1.660 |
| lowest common mode at the limit (V) | 1.416 | 1.317 | 1.329 | 1.329 | 1.484 |
| mean common mode in turbo less tracking, cm_shift_mv | | 48.5 | 68.6 | 149.0 | 175.6 |
| limit in turbo (mV) | 323, -319 | 301, -306 | 326, -320 | 325, -321 | 319, -324 |
| limit in tracking (mV) | 316, -310 | 306, -305 | 317, -311 | 319, -316 | 321, -316 |
| bias current at the pump (uA) | | 18.9 | 22.5 | 23.1 | 18.6 |
| supply current of pump and bias cell (mA) | 1.05 | 0.91 | 1.15 | 1.11 | 1.01 |

The redrawn pump meets the 10% of row cp_leak at every crossing, with 5.48% at ss_bcs as the worst. The leak is largest in hold at +100 mV at every crossing (4.2 to 5.5%), where the return slightly exceeds the control pairs' base current, as at tt. The steps and limits follow the bias current, and the tracking step runs from 0.180 mV at ss_cold to 0.270 mV at ff_hot_low. The common mode stays above the 1.25 V that the control pairs need in both gears, with 1.317 V at the limit at ss_cold as the lowest point.

Turbo lifts the mean common mode by 149 mV at ss_bcs and 176 mV at ff_wcs, against 49 and 69 mV at the other two crossings. These are the crossings where the MOS and resistor corners go opposite ways. No row bounds the rise. By estimate, the control bases at ff_wcs reach about 1.91 V at the turbo limit, about 0.13 V above their collectors one Vbe under vcc, which is inside the 0.3 V rule for base-collector junctions. It has not been traced to a device. The first suspect is the turbo feed-forward, a PMOS mirror of the gl line, whose current against that of the turbo tails changes with the corner. The old pump's crossing figures (32 to 74% of a step, commit f007a94) no longer apply.

The mismatch row cp_leak_mm was not run at the crossings.
