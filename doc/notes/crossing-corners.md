# Block benches at the crossing corners

Each block's own bench was run once at the four crossing corners of the specification's ranges, on the schematic with estimated wire loads, through `signoff sim benches/crossings.toml BENCH --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 1` on commit c242663. The corners are defined in that file.

| Corner | MOS | res, cap | hbt | vcc | vdd | Temperature |
|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | wcs | 2.375 V | 1.14 V | 0 C |
| ff_hot_low | ff | bcs | bcs | 2.375 V | 1.14 V | 100 C |
| ss_bcs | ss | bcs | wcs | 2.375 V | 1.14 V | 100 C |
| ff_wcs | ff | wcs | bcs | 2.625 V | 1.26 V | 0 C |

signoff refuses the tspc16 deck in that configuration ("the deck of bench tspc16 never uses {vdd}"), because the divider has no 2.5 V supply and the file has no row to carry the reason. tspc16 was therefore run by hand with ngspice, with the header that signoff wrote for the qdiv runs at the same corner and the bench deck unchanged. The clkamp, dcccp, cp and qbd benches were not run here.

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

## Boundary detector and pump

qbd and cp were run at the four crossings on commit f007a94 (schematic, no mismatch) with `signoff sim -j 1 --samples 0 benches/crossings.toml qbd --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs`, and the same for cp. The tt column is the README's block table.

| Block | Figure | tt | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| qbd | hi assert (mV, slot X weight %) | 189.1, 0.123 | 145.4, 0.417 | 197.5, 0.360 | 199.2, 0.419 | 143.6, 0.336 |
| qbd | hi release (mV, slot X weight %) | 170.1, 0.251 | 126.2, 0.918 | 174.3, 0.716 | 177.2, 0.803 | 124.2, 0.749 |
| qbd | assert lag at 5 mV/ns (ns) | 10.4 | 34.7 | 15.7 | 15.6 | 32.1 |
| cp | tracking step (mV a bus cycle) | | 0.177 | 0.266 | 0.264 | 0.186 |
| cp | turbo step up, down (mV) | | 1.85, -1.93 | 2.57, -2.67 | 2.52, -2.62 | 1.95, -2.03 |
| cp | control limit, positive and negative (mV) | | 289, -300 | 316, -318 | 309, -314 | 302, -316 |
| cp | leak in tracking (% of a step) | 44 | 51.5 | 35.9 | 74.0 | 31.7 |

Both blocks work at every crossing. The detector asserts and releases in the same order as at tt, with hysteresis of 19 to 23 mV, and the swap still falls below 1% of slot X's weight. With wcs resistors the replica asserts about 45 mV earlier on the control and takes three times as long at the slow ramp, which the model's flag lag will need at those corners. The pump's steps and limits follow the bias current. Its leak misses the 10% of row cp_leak at every crossing as at the three corners, worst at ss_bcs (74%), so the crossings add no new failure to that row.
